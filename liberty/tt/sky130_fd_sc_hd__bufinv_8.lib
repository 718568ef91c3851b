/*
 * Generated file, do not edit: written by approxeffort liberty under make, copied here by make reports.
 * Command: approxeffort liberty sky130_fd_sc_hd__bufinv_8
 * Corner tt, factor point x = (0, 0, 0, 0): nominal delvto and mulu0, 25 C, 1.8 V.
 * Tables: nominal sweep, 3 ngspice decks, run digest cfbefae7edc30b11a5d4f46bcefa8732f65591274c291e887010f20eb6ed752e.
 * Simulator ngspice-45, kit models and netlist sha256 70fc1e3b241467e3e1dc87e5835469b5fba71debd2b218587012f5fd786e2b6e.
 * Header attributes and starting index points from the kit tt Liberty, with index points added where
 * the nominal sweep showed interpolation error over its share; every table value from the runs above.
 * Process surrogate (build/model): design on-cube, unseen-point gate worst 0.294 of the bound (5% or 2 ps), gate run digest 87779cc9fa6b64b26b8c7e192189b9f7717a39512e1936abe7c4291371d14015.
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

    lu_table_template ("delay_template_10x7") {
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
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

    cell ("sky130_fd_sc_hd__bufinv_8") {
        area : 17.5168;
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
            direction : "input";
            capacitance : 0.00205638055556;
            rise_capacitance : 0.0020564;
            fall_capacitance : 0.00205636111111;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_10x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00175721, 0.00617557, 0.0217035, 0.0762753, 0.268063, 0.942087");
                    values ("0.126742, 0.128747, 0.134668, 0.151325, 0.203373, 0.381074, 1.00154", \
                        "0.13207, 0.134075, 0.139996, 0.156654, 0.208701, 0.386393, 1.00687", \
                        "0.145288, 0.147294, 0.153214, 0.169872, 0.221917, 0.399617, 1.02007", \
                        "0.177221, 0.179227, 0.185148, 0.201805, 0.253843, 0.431538, 1.05201", \
                        "0.213938, 0.215947, 0.221873, 0.238524, 0.290532, 0.468219, 1.0887", \
                        "0.247857, 0.249886, 0.255844, 0.272508, 0.324484, 0.502135, 1.12266", \
                        "0.313981, 0.316083, 0.32218, 0.338966, 0.39092, 0.56862, 1.18921", \
                        "0.36991, 0.372101, 0.378365, 0.395307, 0.447268, 0.624966, 1.24563", \
                        "0.477497, 0.479921, 0.486657, 0.504071, 0.556099, 0.7338, 1.35454", \
                        "0.56832, 0.570955, 0.578177, 0.596121, 0.648257, 0.825946, 1.44671");
                }
                rise_transition ("delay_template_10x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00175721, 0.00617557, 0.0217035, 0.0762753, 0.268063, 0.942087");
                    values ("0.0116048, 0.0131832, 0.0185282, 0.0374468, 0.107723, 0.358997, 1.2429", \
                        "0.0116028, 0.0131832, 0.018528, 0.0374464, 0.107725, 0.35898, 1.24286", \
                        "0.011607, 0.0131863, 0.0185294, 0.0374487, 0.107726, 0.358998, 1.24277", \
                        "0.0116147, 0.013192, 0.0185369, 0.0374508, 0.107724, 0.358988, 1.24289", \
                        "0.0116626, 0.0132373, 0.0185729, 0.0374749, 0.107707, 0.358943, 1.24284", \
                        "0.0119204, 0.013479, 0.0187729, 0.037583, 0.107738, 0.358962, 1.24259", \
                        "0.0126785, 0.0142103, 0.0194091, 0.0379746, 0.107861, 0.358954, 1.24259", \
                        "0.0135259, 0.0150274, 0.0201122, 0.0383968, 0.107983, 0.358995, 1.24259", \
                        "0.015479, 0.016972, 0.021866, 0.039483, 0.108296, 0.359025, 1.24259", \
                        "0.017174, 0.018722, 0.02355, 0.040601, 0.108638, 0.359096, 1.24259");
                }
                cell_fall ("delay_template_10x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00175721, 0.00617557, 0.0217035, 0.0762753, 0.268063, 0.942087");
                    values ("0.104695, 0.106598, 0.111916, 0.124471, 0.153252, 0.233215, 0.504143", \
                        "0.109425, 0.111328, 0.116644, 0.129194, 0.157972, 0.237937, 0.508846", \
                        "0.120441, 0.122343, 0.127655, 0.140194, 0.168962, 0.248925, 0.519878", \
                        "0.143132, 0.145032, 0.150339, 0.162858, 0.191617, 0.271584, 0.542537", \
                        "0.161591, 0.163499, 0.168825, 0.181367, 0.210153, 0.290139, 0.561031", \
                        "0.175412, 0.177324, 0.182655, 0.195204, 0.224017, 0.304046, 0.574883", \
                        "0.198022, 0.199949, 0.205311, 0.217904, 0.246773, 0.326862, 0.597714", \
                        "0.213131, 0.215076, 0.220485, 0.233143, 0.262087, 0.342243, 0.613103", \
                        "0.232643, 0.234652, 0.240217, 0.253113, 0.282295, 0.362614, 0.633484", \
                        "0.239739, 0.241831, 0.247609, 0.260863, 0.290374, 0.370884, 0.641757");
                }
                fall_transition ("delay_template_10x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00175721, 0.00617557, 0.0217035, 0.0762753, 0.268063, 0.942087");
                    values ("0.0123089, 0.0134215, 0.0165693, 0.0251528, 0.0520666, 0.148768, 0.503268", \
                        "0.0123087, 0.0134209, 0.0165691, 0.0251526, 0.0520667, 0.148777, 0.503334", \
                        "0.0123089, 0.0134215, 0.0165697, 0.0251533, 0.052068, 0.148776, 0.503325", \
                        "0.0123183, 0.0134306, 0.0165805, 0.0251706, 0.0520765, 0.148768, 0.503306", \
                        "0.012422, 0.0135367, 0.0166938, 0.0252846, 0.0521327, 0.148786, 0.503306", \
                        "0.0124876, 0.0136039, 0.0167622, 0.0253475, 0.0522009, 0.148814, 0.503247", \
                        "0.0126894, 0.0138076, 0.0169663, 0.0255333, 0.0523292, 0.148856, 0.503253", \
                        "0.0129457, 0.0140663, 0.0172311, 0.0257667, 0.0524757, 0.14892, 0.503258", \
                        "0.013711, 0.014842, 0.018015, 0.026455, 0.05291, 0.149078, 0.503225", \
                        "0.014673, 0.015822, 0.019016, 0.027341, 0.053478, 0.149281, 0.50324");
                }
            }
        }
    }
}

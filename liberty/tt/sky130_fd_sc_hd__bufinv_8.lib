/*
 * Generated file, do not edit: written by approxeffort liberty under make, copied here by make reports.
 * Command: approxeffort liberty sky130_fd_sc_hd__bufinv_8
 * Corner tt, factor point x = (0, 0, 0, 0): nominal delvto and mulu0, 25 C, 1.8 V.
 * Tables: nominal sweep, 3 ngspice decks, run digest 6f253b8722ce13f40200fe727a7572a84c74d4b8f1962d377b539dc9ca715554.
 * Simulator ngspice-45, kit models and netlist sha256 70fc1e3b241467e3e1dc87e5835469b5fba71debd2b218587012f5fd786e2b6e.
 * Header attributes and starting index points from the kit tt Liberty, with index points added where
 * the nominal sweep showed interpolation error over its share; every table value from the runs above.
 * Process surrogate (build/model): design on-cube, unseen-point gate worst 0.299 of the bound (5% or 2 ps), gate run digest 308dde59a5ab7cc6d6739e661017f950da57a5674e2c99373be26b24fe1b26b1.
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
                    values ("0.126743, 0.12875, 0.134677, 0.151333, 0.203379, 0.381157, 1.00149", \
                        "0.132069, 0.134077, 0.140002, 0.156659, 0.208714, 0.386494, 1.00687", \
                        "0.14529, 0.147296, 0.153224, 0.169877, 0.221933, 0.399679, 1.02009", \
                        "0.177227, 0.179234, 0.185159, 0.201815, 0.253858, 0.431585, 1.05198", \
                        "0.213939, 0.21595, 0.22188, 0.238532, 0.290536, 0.468349, 1.08871", \
                        "0.247855, 0.249887, 0.255851, 0.27251, 0.324497, 0.50214, 1.12265", \
                        "0.313977, 0.316083, 0.322186, 0.338965, 0.390916, 0.568619, 1.18921", \
                        "0.369903, 0.372097, 0.378368, 0.395311, 0.447261, 0.624968, 1.24562", \
                        "0.477489, 0.479916, 0.48666, 0.50408, 0.556114, 0.733794, 1.35453", \
                        "0.568312, 0.570948, 0.578184, 0.596131, 0.648254, 0.82595, 1.44671");
                }
                rise_transition ("delay_template_10x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00175721, 0.00617557, 0.0217035, 0.0762753, 0.268063, 0.942087");
                    values ("0.0116326, 0.0132095, 0.0185634, 0.0374715, 0.107815, 0.359162, 1.24284", \
                        "0.0116323, 0.0132085, 0.0185604, 0.0374717, 0.107779, 0.359335, 1.24297", \
                        "0.0116181, 0.0132033, 0.0185677, 0.0374731, 0.107765, 0.359147, 1.24298", \
                        "0.0116309, 0.013217, 0.0185672, 0.0374726, 0.107792, 0.359171, 1.24286", \
                        "0.0116871, 0.013269, 0.0186119, 0.0374986, 0.107845, 0.359218, 1.24289", \
                        "0.0119272, 0.0135102, 0.0188139, 0.0376133, 0.107777, 0.358967, 1.24259", \
                        "0.0127132, 0.0142453, 0.0194465, 0.0379992, 0.107963, 0.35897, 1.24259", \
                        "0.0135578, 0.0150691, 0.0201329, 0.0384244, 0.108077, 0.358997, 1.24258", \
                        "0.015511, 0.016999, 0.021898, 0.039514, 0.108399, 0.359017, 1.24259", \
                        "0.017205, 0.018774, 0.02361, 0.040643, 0.10874, 0.359085, 1.24259");
                }
                cell_fall ("delay_template_10x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00175721, 0.00617557, 0.0217035, 0.0762753, 0.268063, 0.942087");
                    values ("0.104689, 0.106591, 0.111909, 0.124465, 0.153257, 0.233214, 0.504096", \
                        "0.109418, 0.111319, 0.116635, 0.129188, 0.157976, 0.237938, 0.508889", \
                        "0.120437, 0.122336, 0.127659, 0.14019, 0.168966, 0.248928, 0.519758", \
                        "0.143128, 0.145028, 0.150336, 0.162856, 0.191618, 0.271589, 0.542537", \
                        "0.161591, 0.163499, 0.168832, 0.181369, 0.210162, 0.29015, 0.561084", \
                        "0.175415, 0.177328, 0.182653, 0.195212, 0.224026, 0.304059, 0.574883", \
                        "0.198028, 0.199951, 0.205309, 0.217909, 0.246786, 0.32687, 0.597722", \
                        "0.213136, 0.215082, 0.220482, 0.233144, 0.262099, 0.342255, 0.613106", \
                        "0.23264, 0.234653, 0.240205, 0.25311, 0.282304, 0.362625, 0.633479", \
                        "0.239732, 0.241822, 0.247604, 0.260858, 0.290381, 0.370892, 0.641752");
                }
                fall_transition ("delay_template_10x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00175721, 0.00617557, 0.0217035, 0.0762753, 0.268063, 0.942087");
                    values ("0.0123198, 0.0134417, 0.0165848, 0.0252041, 0.0521346, 0.148871, 0.50382", \
                        "0.0123215, 0.0134426, 0.0165935, 0.0252089, 0.0521268, 0.14881, 0.503689", \
                        "0.0123176, 0.0134363, 0.0165835, 0.0252051, 0.0521071, 0.14881, 0.503794", \
                        "0.0123258, 0.0134489, 0.0165917, 0.0252207, 0.0521195, 0.14883, 0.503761", \
                        "0.0124347, 0.0135548, 0.0167236, 0.0253218, 0.0521749, 0.148843, 0.50384", \
                        "0.0124986, 0.0136202, 0.0167821, 0.0253689, 0.0522483, 0.148886, 0.503223", \
                        "0.0127019, 0.013826, 0.0169884, 0.0255528, 0.052375, 0.148905, 0.503251", \
                        "0.0129583, 0.0140773, 0.0172471, 0.0258116, 0.0525393, 0.149011, 0.503258", \
                        "0.01373, 0.014861, 0.018041, 0.026505, 0.05298, 0.149155, 0.503225", \
                        "0.014691, 0.015834, 0.019034, 0.027373, 0.053552, 0.149365, 0.50324");
                }
            }
        }
    }
}

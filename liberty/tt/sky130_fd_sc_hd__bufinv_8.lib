/*
 * Generated file, do not edit: written by approxeffort liberty under make, copied here by make reports.
 * Command: approxeffort liberty sky130_fd_sc_hd__bufinv_8
 * Corner tt, factor point x = (0, 0, 0, 0): nominal delvto and mulu0, 25 C, 1.8 V.
 * Tables: nominal sweep, 2 ngspice decks, run digest b97b0a101917639ecccfe4530a74e9197e4a104af8df4a40272d4717f1ffe54c.
 * Simulator ngspice-45, kit models and netlist sha256 70fc1e3b241467e3e1dc87e5835469b5fba71debd2b218587012f5fd786e2b6e.
 * Header attributes and starting index points from the kit tt Liberty, with index points added where
 * the nominal sweep showed interpolation error over its share; every table value from the runs above.
 * Process surrogate (build/model): design on-cube, unseen-point gate worst 0.309 of the bound (5% or 2 ps), gate run digest b2621b943c7222c83fa454ba39e5a01e1142d77ed10e398c7199ba5d2479373d.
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
                    values ("0.126744, 0.128751, 0.134677, 0.15133, 0.203378, 0.38117, 1.00152", \
                        "0.132069, 0.134076, 0.140003, 0.15666, 0.208711, 0.38637, 1.00683", \
                        "0.145289, 0.147297, 0.153223, 0.169879, 0.221925, 0.39971, 1.02008", \
                        "0.177225, 0.179234, 0.185158, 0.201814, 0.253863, 0.43158, 1.05201", \
                        "0.213939, 0.21595, 0.221878, 0.238527, 0.29055, 0.46829, 1.08871", \
                        "0.247855, 0.249888, 0.25585, 0.272513, 0.324487, 0.50217, 1.12277", \
                        "0.313977, 0.316081, 0.322183, 0.338967, 0.390916, 0.56871, 1.18926", \
                        "0.369902, 0.372095, 0.378367, 0.39531, 0.447273, 0.625, 1.24563", \
                        "0.47749, 0.479916, 0.486657, 0.504077, 0.55612, 0.73383, 1.35453", \
                        "0.568313, 0.570945, 0.57818, 0.59613, 0.64827, 0.82594, 1.44672");
                }
                rise_transition ("delay_template_10x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00175721, 0.00617557, 0.0217035, 0.0762753, 0.268063, 0.942087");
                    values ("0.0116357, 0.0132101, 0.018566, 0.037476, 0.107811, 0.35928, 1.24294", \
                        "0.0116311, 0.0132073, 0.018568, 0.037469, 0.107796, 0.35916, 1.24289", \
                        "0.011637, 0.0132113, 0.018578, 0.037472, 0.107836, 0.35915, 1.24293", \
                        "0.0116328, 0.0132214, 0.018576, 0.037475, 0.107762, 0.35916, 1.24295", \
                        "0.011675, 0.013256, 0.018612, 0.037494, 0.10775, 0.35914, 1.24289", \
                        "0.011933, 0.01352, 0.018811, 0.037608, 0.107815, 0.35916, 1.24298", \
                        "0.012711, 0.014246, 0.01946, 0.038003, 0.107964, 0.3591, 1.24281", \
                        "0.013558, 0.015071, 0.020145, 0.038425, 0.108088, 0.35911, 1.24261", \
                        "0.015509, 0.017018, 0.021924, 0.039513, 0.1084, 0.35914, 1.24261", \
                        "0.017213, 0.018779, 0.023585, 0.040633, 0.10876, 0.35915, 1.24263");
                }
                cell_fall ("delay_template_10x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00175721, 0.00617557, 0.0217035, 0.0762753, 0.268063, 0.942087");
                    values ("0.104689, 0.10659, 0.111907, 0.124465, 0.153257, 0.233223, 0.504096", \
                        "0.10942, 0.11132, 0.116634, 0.129196, 0.157977, 0.23794, 0.508889", \
                        "0.120436, 0.122339, 0.127645, 0.140194, 0.168968, 0.24893, 0.519758", \
                        "0.143127, 0.145029, 0.150331, 0.162857, 0.191621, 0.271589, 0.542537", \
                        "0.161591, 0.163499, 0.16883, 0.181371, 0.210161, 0.290141, 0.561084", \
                        "0.175412, 0.177324, 0.182654, 0.195214, 0.224026, 0.304058, 0.57497", \
                        "0.198028, 0.199953, 0.205311, 0.217908, 0.246782, 0.326872, 0.597838", \
                        "0.213132, 0.215073, 0.220489, 0.233145, 0.262094, 0.342251, 0.613109", \
                        "0.232632, 0.23465, 0.2402, 0.253117, 0.282299, 0.362617, 0.633505", \
                        "0.23972, 0.241815, 0.247594, 0.260842, 0.29037, 0.370881, 0.641774");
                }
                fall_transition ("delay_template_10x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00175721, 0.00617557, 0.0217035, 0.0762753, 0.268063, 0.942087");
                    values ("0.0123237, 0.013441, 0.0165849, 0.0251994, 0.0521344, 0.148828, 0.50382", \
                        "0.0123161, 0.0134381, 0.0165903, 0.0251936, 0.0521143, 0.14881, 0.503689", \
                        "0.0123179, 0.013437, 0.0165923, 0.0252031, 0.0521247, 0.148827, 0.503794", \
                        "0.012332, 0.0134479, 0.0166101, 0.0252257, 0.0521174, 0.148836, 0.503761", \
                        "0.0124364, 0.0135564, 0.0167167, 0.0253051, 0.0521757, 0.148879, 0.50384", \
                        "0.0125031, 0.0136259, 0.0167829, 0.0253691, 0.0522535, 0.148855, 0.503802", \
                        "0.0127018, 0.013825, 0.0169962, 0.0255598, 0.0523736, 0.1489, 0.503736", \
                        "0.0129607, 0.014084, 0.0172638, 0.025814, 0.052532, 0.149017, 0.503336", \
                        "0.01372, 0.014858, 0.01804, 0.026484, 0.052945, 0.149148, 0.503313", \
                        "0.014687, 0.015844, 0.019037, 0.027392, 0.053549, 0.149355, 0.503531");
                }
            }
        }
    }
}

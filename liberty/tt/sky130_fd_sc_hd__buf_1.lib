/*
 * Generated file, do not edit: written by approxeffort liberty under make, copied here by make reports.
 * Command: approxeffort liberty sky130_fd_sc_hd__buf_1
 * Corner tt, factor point x = (0, 0, 0, 0): nominal delvto and mulu0, 25 C, 1.8 V.
 * Tables: nominal sweep, 4 ngspice decks, run digest 0cbdc46f7caf11481e502a15d0812bdae9942dfaaed6a1493f6a391e8d8232f8.
 * Simulator ngspice-45, kit models and netlist sha256 70fc1e3b241467e3e1dc87e5835469b5fba71debd2b218587012f5fd786e2b6e.
 * Header attributes and starting index points from the kit tt Liberty, with index points added where
 * the nominal sweep showed interpolation error over its share; every table value from the runs above.
 * Process surrogate (build/model): design on-cube, unseen-point gate worst 0.612 of the bound (5% or 2 ps), gate run digest c383568bdc8e2a4f483c7c0d6579c9d42a12d694c4ca1024268d485f86571bc6.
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

    lu_table_template ("delay_template_13x10") {
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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

    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536;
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
            capacitance : 0.00164049722222;
            rise_capacitance : 0.00164041111111;
            fall_capacitance : 0.00164058333333;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_13x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00126321, 0.00222729, 0.00319137, 0.005627045, 0.00806272, 0.01421621, 0.0203697, 0.0514623, 0.130015");
                    values ("0.0348494, 0.0432016, 0.0529962, 0.0624248, 0.0855373, 0.108353, 0.165497, 0.222595, 0.510558, 1.23768", \
                        "0.0394085, 0.0476152, 0.0573299, 0.0667422, 0.0899592, 0.112788, 0.170112, 0.227212, 0.515223, 1.2423", \
                        "0.0489294, 0.0569988, 0.066617, 0.0760092, 0.0992659, 0.122235, 0.179697, 0.236893, 0.525006, 1.25218", \
                        "0.0563742, 0.0645362, 0.0742438, 0.0836614, 0.106913, 0.129882, 0.187388, 0.244643, 0.53287, 1.26015", \
                        "0.0619754, 0.0701659, 0.079819, 0.0892484, 0.112642, 0.135598, 0.193189, 0.250428, 0.538794, 1.26613", \
                        "0.070988, 0.0793685, 0.0890147, 0.0983817, 0.121697, 0.144808, 0.202497, 0.259844, 0.548297, 1.27571", \
                        "0.076792, 0.0854628, 0.095177, 0.104522, 0.127757, 0.150815, 0.208595, 0.266009, 0.554448, 1.28195", \
                        "0.0835253, 0.0931314, 0.103178, 0.112575, 0.135699, 0.158649, 0.216335, 0.273776, 0.562577, 1.29013", \
                        "0.0849385, 0.0956323, 0.106205, 0.115763, 0.138882, 0.161756, 0.21934, 0.276742, 0.565773, 1.29335", \
                        "0.0827623, 0.0946533, 0.106, 0.115862, 0.139108, 0.161926, 0.2194, 0.276763, 0.565734, 1.29354", \
                        "0.0779247, 0.0908941, 0.103097, 0.113374, 0.13688, 0.159682, 0.217104, 0.274418, 0.563301, 1.29129", \
                        "0.07121, 0.085183, 0.098222, 0.108992, 0.132888, 0.155721, 0.2131, 0.270393, 0.559214, 1.28732", \
                        "0.06309, 0.077977, 0.091824, 0.103138, 0.127545, 0.150452, 0.207821, 0.26509, 0.553886, 1.28209");
                }
                rise_transition ("delay_template_13x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00126321, 0.00222729, 0.00319137, 0.005627045, 0.00806272, 0.01421621, 0.0203697, 0.0514623, 0.130015");
                    values ("0.0135841, 0.0234505, 0.036099, 0.0488244, 0.0809795, 0.113141, 0.19441, 0.275759, 0.686543, 1.72343", \
                        "0.0135963, 0.0234597, 0.036104, 0.0488206, 0.0809845, 0.113175, 0.194478, 0.275807, 0.686356, 1.72351", \
                        "0.0139905, 0.0236188, 0.0361591, 0.0488393, 0.0809943, 0.113164, 0.194441, 0.275804, 0.686511, 1.72353", \
                        "0.0145407, 0.0242207, 0.0366073, 0.049166, 0.0811373, 0.113217, 0.19447, 0.275786, 0.686467, 1.72352", \
                        "0.0150807, 0.0244841, 0.03688, 0.0494818, 0.0813849, 0.113425, 0.194457, 0.275784, 0.686514, 1.72342", \
                        "0.016463, 0.0253876, 0.0373769, 0.0497883, 0.0817277, 0.113818, 0.194896, 0.276007, 0.686514, 1.72328", \
                        "0.0179909, 0.0264442, 0.0380406, 0.0501929, 0.0818821, 0.11401, 0.195166, 0.276206, 0.686146, 1.7232", \
                        "0.0215481, 0.0292863, 0.0399566, 0.0514922, 0.0824187, 0.114202, 0.195392, 0.276604, 0.686534, 1.7232", \
                        "0.0248097, 0.0323649, 0.0423005, 0.0531991, 0.0831974, 0.114648, 0.195512, 0.276728, 0.686836, 1.72322", \
                        "0.028159, 0.0358951, 0.0452954, 0.055542, 0.0843936, 0.115319, 0.195798, 0.276864, 0.687094, 1.72349", \
                        "0.031207, 0.0392689, 0.0484181, 0.058153, 0.085904, 0.116195, 0.196142, 0.277083, 0.687292, 1.72369", \
                        "0.034023, 0.042468, 0.05158, 0.060935, 0.087669, 0.11729, 0.196533, 0.277343, 0.687379, 1.72385", \
                        "0.03665, 0.04551, 0.054706, 0.063803, 0.089638, 0.118594, 0.197138, 0.277717, 0.687518, 1.72401");
                }
                cell_fall ("delay_template_13x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00126321, 0.00222729, 0.00319137, 0.005627045, 0.00806272, 0.01421621, 0.0203697, 0.0514623, 0.130015");
                    values ("0.0446106, 0.0499829, 0.055516, 0.0604117, 0.0716136, 0.0821534, 0.108005, 0.133602, 0.26267, 0.588366", \
                        "0.0499046, 0.0552405, 0.0607577, 0.065651, 0.0768574, 0.0874018, 0.113258, 0.138862, 0.267931, 0.593643", \
                        "0.0633937, 0.068677, 0.0741814, 0.0790833, 0.0903233, 0.100892, 0.126784, 0.1524, 0.281482, 0.607185", \
                        "0.0788581, 0.0841756, 0.0897163, 0.094652, 0.105953, 0.116558, 0.142493, 0.16813, 0.297259, 0.622995", \
                        "0.0922787, 0.0979025, 0.103705, 0.108799, 0.120264, 0.130926, 0.156898, 0.18254, 0.311651, 0.637386", \
                        "0.118076, 0.124309, 0.13046, 0.135815, 0.147814, 0.158847, 0.1853, 0.210981, 0.340086, 0.665778", \
                        "0.139601, 0.1465, 0.153088, 0.158682, 0.171014, 0.182208, 0.208879, 0.234929, 0.364081, 0.689753", \
                        "0.1807, 0.188885, 0.196541, 0.202789, 0.215952, 0.227553, 0.254581, 0.280624, 0.410663, 0.736207", \
                        "0.215373, 0.224564, 0.233125, 0.240036, 0.254141, 0.266173, 0.29364, 0.319765, 0.449664, 0.775759", \
                        "0.25101, 0.261145, 0.270565, 0.278142, 0.293355, 0.30594, 0.333963, 0.360238, 0.489983, 0.816567", \
                        "0.283788, 0.294694, 0.30485, 0.313017, 0.329263, 0.342454, 0.371086, 0.397552, 0.527237, 0.853945", \
                        "0.314637, 0.326232, 0.337035, 0.3457, 0.36291, 0.376718, 0.406022, 0.432712, 0.562408, 0.88891", \
                        "0.344081, 0.356279, 0.367661, 0.376806, 0.394888, 0.409322, 0.439352, 0.466298, 0.596075, 0.922409");
                }
                fall_transition ("delay_template_13x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00126321, 0.00222729, 0.00319137, 0.005627045, 0.00806272, 0.01421621, 0.0203697, 0.0514623, 0.130015");
                    values ("0.00933473, 0.0136134, 0.0187373, 0.0237594, 0.0364157, 0.0492196, 0.0821879, 0.115631, 0.28595, 0.716728", \
                        "0.00934289, 0.0136272, 0.0187503, 0.0237705, 0.0364174, 0.0492221, 0.0821917, 0.115632, 0.285902, 0.716617", \
                        "0.009393, 0.0136898, 0.0188121, 0.0238196, 0.0364469, 0.0492366, 0.0821867, 0.115615, 0.285961, 0.716628", \
                        "0.0099169, 0.0140592, 0.0190891, 0.0240373, 0.0365769, 0.0493176, 0.0822124, 0.115628, 0.285923, 0.716715", \
                        "0.0110158, 0.0151707, 0.0200994, 0.0249251, 0.0371607, 0.0496754, 0.0823514, 0.115673, 0.285901, 0.716644", \
                        "0.0133239, 0.0172574, 0.0220114, 0.0267823, 0.0390059, 0.0514382, 0.0834907, 0.116371, 0.285927, 0.716576", \
                        "0.0154542, 0.0194188, 0.0239708, 0.0285315, 0.0403446, 0.0525705, 0.0846617, 0.117327, 0.286175, 0.716466", \
                        "0.0195466, 0.0239323, 0.0284248, 0.0326711, 0.0436692, 0.0552341, 0.086242, 0.11872, 0.287314, 0.716515", \
                        "0.0228417, 0.0276754, 0.0323991, 0.0366062, 0.0470719, 0.0580661, 0.0880024, 0.119819, 0.288087, 0.717253", \
                        "0.0260372, 0.0313296, 0.036373, 0.0406937, 0.050879, 0.061366, 0.090179, 0.121248, 0.288518, 0.717909", \
                        "0.028815, 0.034511, 0.039856, 0.04435, 0.0545, 0.064631, 0.092471, 0.122825, 0.288768, 0.718452", \
                        "0.031314, 0.037357, 0.043016, 0.047693, 0.057933, 0.067851, 0.094843, 0.124494, 0.289081, 0.718891", \
                        "0.033633, 0.039981, 0.045907, 0.050787, 0.061231, 0.071001, 0.097315, 0.126309, 0.289541, 0.719242");
                }
            }
        }
    }
}

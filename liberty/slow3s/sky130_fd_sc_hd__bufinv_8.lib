/*
 * Generated file, do not edit: written by approxeffort liberty --corner slow3s under make, copied here by make reports.
 * Command: approxeffort liberty sky130_fd_sc_hd__bufinv_8 --corner slow3s
 * Corner slow3s: each entry of each table at its own slow 3-sigma point, the unit vector along the gradient
 * at x = 0 of that entry's value (sigma 1/3 coded); the points are in sky130_fd_sc_hd__bufinv_8.points.json.
 * Values from the process surrogate (build/model): design on-cube, nominal sweep run digest cfbefae7edc30b11a5d4f46bcefa8732f65591274c291e887010f20eb6ed752e, design run digest 592b4d24c2b0cec68f455643a8bb44fa0bfab6f809c7d26e3bab89142fb14fb2.
 * Simulator ngspice-45, kit models and netlist sha256 70fc1e3b241467e3e1dc87e5835469b5fba71debd2b218587012f5fd786e2b6e.
 * Header attributes and index points as in the tt library of the same cell.
 * Model file sha256 f8cb657c93b2661e195e708ed9b350e9b98942e10b6d4902b52c19c36da7253f, as recorded in the points file.
 */
library ("approxeffort_slow3s") {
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
                    values ("0.14271238594, 0.144971237765, 0.15169995319, 0.170958131152, 0.232291137397, 0.443128238255, 1.18033457595", \
                        "0.148255276422, 0.150514210896, 0.157242090393, 0.17650023279, 0.237826994211, 0.448650704964, 1.18588267536", \
                        "0.1620317885, 0.164291302261, 0.171020657726, 0.190284593789, 0.251621294483, 0.462450311046, 1.19966788417", \
                        "0.195412559338, 0.19767225118, 0.204404714322, 0.223685347815, 0.285059332443, 0.495887053129, 1.23312209505", \
                        "0.234903682694, 0.237159399875, 0.243887412614, 0.263172052638, 0.32456142748, 0.535398172743, 1.27265158929", \
                        "0.272426920459, 0.274691459067, 0.28143435365, 0.300731816977, 0.362124504255, 0.572947283431, 1.31025582151", \
                        "0.349338318434, 0.351650742853, 0.358489424909, 0.377875610181, 0.439271015955, 0.650154679089, 1.38751200842", \
                        "0.417214938058, 0.419594416332, 0.426555764555, 0.446043791983, 0.507427783408, 0.718297044437, 1.45568533458", \
                        "0.549450764602, 0.552034084752, 0.559378582725, 0.57922230583, 0.640611135817, 0.851427535341, 1.58875549916", \
                        "0.66446956969, 0.667243904461, 0.674992502237, 0.695252110026, 0.756673800176, 0.967410251303, 1.70459553519");
                }
                rise_transition ("delay_template_10x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00175721, 0.00617557, 0.0217035, 0.0762753, 0.268063, 0.942087");
                    values ("0.0126613642849, 0.0144961674545, 0.0207992308908, 0.0434014225955, 0.126888347434, 0.424022252236, 1.46897825881", \
                        "0.0126604575019, 0.014496338156, 0.0208003784547, 0.0433995634506, 0.126889317114, 0.423999166454, 1.46894708339", \
                        "0.0126623513987, 0.0145018268382, 0.0207997897628, 0.0434019592024, 0.126891357853, 0.424027673768, 1.4689009546", \
                        "0.0126662221976, 0.0145028160311, 0.0208060586852, 0.0434021528434, 0.12688725483, 0.424030968996, 1.46896540744", \
                        "0.0126401490742, 0.0144774485892, 0.0207826488013, 0.0433937863392, 0.126866250935, 0.423976361881, 1.46893524562", \
                        "0.0127963839741, 0.0146199931905, 0.0208951604218, 0.0434522213338, 0.126891356338, 0.423984118191, 1.46870577636", \
                        "0.013420917261, 0.0152125460494, 0.021413458326, 0.0437599036101, 0.126983216274, 0.423971513728, 1.46870801905", \
                        "0.014214744848, 0.0159534625361, 0.0220261154395, 0.0441057330837, 0.127069976897, 0.424009145875, 1.46870866785", \
                        "0.0161872424562, 0.0178619901875, 0.0236291164109, 0.0450377490566, 0.12733827711, 0.424022684295, 1.46870814181", \
                        "0.0179147812656, 0.0195972374198, 0.0251919616586, 0.0460109777053, 0.127642880968, 0.424074042823, 1.46870726509");
                }
                cell_fall ("delay_template_10x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00175721, 0.00617557, 0.0217035, 0.0762753, 0.268063, 0.942087");
                    values ("0.116423397494, 0.118488903164, 0.12423547792, 0.137761149399, 0.16873652283, 0.255473904164, 0.554799446317", \
                        "0.121413933523, 0.123477935552, 0.129217908869, 0.142737217261, 0.1737267715, 0.26052139747, 0.55982122659", \
                        "0.133012935442, 0.135071395246, 0.140798421118, 0.154300555325, 0.185318512981, 0.272245714811, 0.571712983465", \
                        "0.158354005471, 0.160396423539, 0.16608478789, 0.179541203242, 0.210648701238, 0.297978180088, 0.597765402738", \
                        "0.180995592931, 0.183027923402, 0.188692669293, 0.202120021038, 0.233300568552, 0.320975468009, 0.621009785314", \
                        "0.199536877913, 0.201558749641, 0.207193060517, 0.220573718948, 0.251780416437, 0.339682662121, 0.639870719463", \
                        "0.232887445741, 0.234904867276, 0.240519906623, 0.253858649113, 0.285075183705, 0.373209481639, 0.673652848838", \
                        "0.258719000366, 0.260743249779, 0.266374403309, 0.279718502575, 0.310959196889, 0.399211415788, 0.699755011071", \
                        "0.302281856372, 0.304356273927, 0.310099014359, 0.323579805163, 0.354958245862, 0.443362628579, 0.743925908359", \
                        "0.333240515337, 0.33539162783, 0.341321363175, 0.355088081658, 0.386723171503, 0.475274871503, 0.775762638734");
                }
                fall_transition ("delay_template_10x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00175721, 0.00617557, 0.0217035, 0.0762753, 0.268063, 0.942087");
                    values ("0.0138576358301, 0.0150054542307, 0.018273873273, 0.0273311759035, 0.0569084627136, 0.165273841665, 0.561168114328", \
                        "0.0138572527031, 0.0150051479045, 0.0182733795322, 0.0273331024731, 0.0569089266653, 0.165287499231, 0.561251502423", \
                        "0.0138576075742, 0.0150055416273, 0.0182739448192, 0.0273338973399, 0.0569122782388, 0.165283088086, 0.561233203937", \
                        "0.0138611169565, 0.0150097529025, 0.0182788379546, 0.0273447650845, 0.0569154714299, 0.165271344825, 0.561224842258", \
                        "0.0139557459687, 0.0151071167453, 0.0183833160426, 0.0274484229938, 0.056962246, 0.165279968018, 0.561215522333", \
                        "0.014009356246, 0.015162203817, 0.0184400896854, 0.0274985746759, 0.0570211274443, 0.165300474351, 0.561145017376", \
                        "0.0141639813415, 0.0153183769368, 0.0185979103287, 0.0276479291378, 0.0571374377355, 0.165340185966, 0.56114353814", \
                        "0.0143585351833, 0.0155143202424, 0.01880086773, 0.027836055042, 0.0572725849457, 0.16540250736, 0.561144656139", \
                        "0.0149626760408, 0.0161245446491, 0.0194138239726, 0.0283809193178, 0.0576588324618, 0.165547779063, 0.561107150836", \
                        "0.0157532988655, 0.0169286150939, 0.0202310559658, 0.0291072645917, 0.058171223797, 0.165733951383, 0.56111892424");
                }
            }
        }
    }
}

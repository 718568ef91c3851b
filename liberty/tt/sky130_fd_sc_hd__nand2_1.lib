/*
 * Generated file, do not edit: written by approxeffort liberty under make, copied here by make reports.
 * Command: approxeffort liberty sky130_fd_sc_hd__nand2_1
 * Corner tt, factor point x = (0, 0, 0, 0): nominal delvto and mulu0, 25 C, 1.8 V.
 * Tables: nominal sweep, 9 ngspice decks, run digest d2d1a59ce575749576732992486085427e72aa9951ce6b418da59a7c17433f1a.
 * Simulator ngspice-45, kit models and netlist sha256 70fc1e3b241467e3e1dc87e5835469b5fba71debd2b218587012f5fd786e2b6e.
 * Header attributes and starting index points from the kit tt Liberty, with index points added where
 * the nominal sweep showed interpolation error over its share; every table value from the runs above.
 * Process surrogate (build/model): design on-cube, unseen-point gate worst 0.644 of the bound (5% or 2 ps), gate run digest 99c6ee64e64207b6d5f66bb546c8743ec5d0475dff4f23da3c0cfffedad8d5ea.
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

    lu_table_template ("delay_template_18x18") {
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }

    lu_table_template ("delay_template_17x17") {
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17");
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

    cell ("sky130_fd_sc_hd__nand2_1") {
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
            capacitance : 0.00205640833333;
            rise_capacitance : 0.00205643888889;
            fall_capacitance : 0.00205637777778;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00200810833333;
            rise_capacitance : 0.00202165555556;
            fall_capacitance : 0.00199456111111;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A | !B";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_18x18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.033847175, 0.04365985, 0.0632852, 0.0891229, 0.1149606, 0.166636");
                    values ("0.0197685, 0.0233796, 0.0268455, 0.0312597, 0.0355468, 0.0439229, 0.0546858, 0.0653433, 0.0864207, 0.114074, 0.1416, 0.196584, 0.26894, 0.34123, 0.485621, 0.675826, 0.865968, 1.24621", \
                        "0.0251555, 0.0285691, 0.0319369, 0.0363067, 0.0406079, 0.049052, 0.0599583, 0.0707169, 0.0919897, 0.11972, 0.147359, 0.202494, 0.274793, 0.347107, 0.491795, 0.681936, 0.87198, 1.25233", \
                        "0.0320154, 0.0352674, 0.0385166, 0.0427837, 0.0470129, 0.0554124, 0.0663106, 0.0771156, 0.0984583, 0.126324, 0.153994, 0.209185, 0.281695, 0.353982, 0.498673, 0.688896, 0.879033, 1.2593", \
                        "0.0377932, 0.041893, 0.0453992, 0.0495656, 0.0537362, 0.0620477, 0.0729061, 0.0836964, 0.105076, 0.132989, 0.160734, 0.21597, 0.288519, 0.360913, 0.50564, 0.695714, 0.885987, 1.2663", \
                        "0.0436746, 0.0484277, 0.0525899, 0.0574536, 0.0616824, 0.069896, 0.0806808, 0.0914283, 0.112778, 0.140738, 0.168489, 0.223854, 0.296379, 0.368785, 0.513593, 0.703807, 0.894004, 1.27438", \
                        "0.0489895, 0.0543512, 0.0590311, 0.0644879, 0.0693751, 0.0778755, 0.088602, 0.0993017, 0.120626, 0.148547, 0.176354, 0.231723, 0.304357, 0.376788, 0.5215, 0.711824, 0.902073, 1.28237", \
                        "0.0584485, 0.0649147, 0.0705448, 0.07709, 0.0829283, 0.0931639, 0.104647, 0.115258, 0.136489, 0.16436, 0.192097, 0.247486, 0.32018, 0.392746, 0.537583, 0.727913, 0.918057, 1.29855", \
                        "0.0680369, 0.0756454, 0.0822567, 0.0899213, 0.0967486, 0.108688, 0.122095, 0.133816, 0.154995, 0.182756, 0.210523, 0.265837, 0.338598, 0.41109, 0.555943, 0.746376, 0.936609, 1.31707", \
                        "0.0766868, 0.085306, 0.092809, 0.101501, 0.109244, 0.122735, 0.137853, 0.151017, 0.173632, 0.201315, 0.229016, 0.284331, 0.357014, 0.429615, 0.574401, 0.764868, 0.955183, 1.3357", \
                        "0.0921561, 0.102546, 0.111604, 0.122131, 0.131488, 0.147796, 0.166028, 0.181825, 0.208843, 0.238709, 0.266283, 0.321423, 0.393999, 0.466513, 0.611377, 0.801883, 0.992263, 1.37282", \
                        "0.108081, 0.120185, 0.13078, 0.143128, 0.154108, 0.173257, 0.19466, 0.213169, 0.244761, 0.279502, 0.309448, 0.364484, 0.436941, 0.509394, 0.654222, 0.844733, 1.03513, 1.41573", \
                        "0.12273, 0.136292, 0.148214, 0.162102, 0.174529, 0.196237, 0.22053, 0.241496, 0.277254, 0.31645, 0.35011, 0.407755, 0.480071, 0.552436, 0.697174, 0.887663, 1.07805, 1.45867", \
                        "0.136518, 0.151349, 0.164418, 0.179747, 0.193448, 0.217452, 0.244343, 0.267614, 0.307206, 0.350543, 0.38767, 0.450697, 0.523324, 0.595599, 0.740237, 0.930665, 1.12104, 1.50165", \
                        "0.149671, 0.165632, 0.179754, 0.196341, 0.211223, 0.237328, 0.266609, 0.291996, 0.335223, 0.382437, 0.422848, 0.491231, 0.566683, 0.638861, 0.783373, 0.97373, 1.16407, 1.54466", \
                        "0.17831, 0.196527, 0.212729, 0.23181, 0.249011, 0.279391, 0.313605, 0.343364, 0.394116, 0.449592, 0.496941, 0.576814, 0.663894, 0.738845, 0.883079, 1.07321, 1.26344, 1.64393", \
                        "0.205307, 0.225438, 0.24339, 0.264609, 0.283823, 0.317794, 0.35629, 0.389905, 0.447319, 0.510201, 0.56387, 0.654235, 0.752405, 0.836324, 0.983056, 1.17294, 1.36302, 1.74335", \
                        "0.231208, 0.253002, 0.272474, 0.29559, 0.316498, 0.353698, 0.395949, 0.432975, 0.496447, 0.566061, 0.625546, 0.725631, 0.83414, 0.926639, 1.08321, 1.27287, 1.46277, 1.84291", \
                        "0.256265, 0.279557, 0.300411, 0.325195, 0.347661, 0.3877, 0.433367, 0.473473, 0.542441, 0.618296, 0.68317, 0.792348, 0.910573, 1.01117, 1.18092, 1.37294, 1.56267, 1.94258");
                }
                rise_transition ("delay_template_18x18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.033847175, 0.04365985, 0.0632852, 0.0891229, 0.1149606, 0.166636");
                    values ("0.0139671, 0.0182562, 0.0225443, 0.0281859, 0.0338221, 0.0451092, 0.0599651, 0.0748076, 0.10451, 0.143601, 0.182713, 0.260925, 0.36384, 0.466781, 0.672695, 0.943774, 1.21485, 1.75671", \
                        "0.0139742, 0.0182545, 0.0225417, 0.0281866, 0.0338308, 0.0451053, 0.0599606, 0.0748014, 0.104512, 0.14362, 0.182721, 0.260891, 0.363825, 0.466776, 0.672712, 0.943765, 1.21468, 1.75674", \
                        "0.0161377, 0.0195249, 0.0232157, 0.0283618, 0.0338226, 0.0451084, 0.0599616, 0.0748061, 0.104519, 0.143615, 0.182705, 0.260883, 0.363876, 0.466778, 0.672731, 0.94377, 1.21483, 1.75659", \
                        "0.0193616, 0.0221759, 0.0253738, 0.0299929, 0.0349002, 0.0453344, 0.0599679, 0.0748064, 0.1045, 0.143596, 0.182708, 0.260915, 0.36383, 0.466779, 0.672696, 0.943679, 1.21467, 1.75655", \
                        "0.0230627, 0.0260266, 0.0287346, 0.0327966, 0.0372322, 0.0468472, 0.0604794, 0.0748207, 0.104518, 0.143589, 0.182717, 0.260908, 0.363863, 0.466779, 0.672727, 0.943717, 1.21478, 1.75669", \
                        "0.0260529, 0.0296604, 0.0326992, 0.0362688, 0.0402667, 0.0491385, 0.0619658, 0.0756346, 0.104508, 0.14362, 0.182696, 0.260888, 0.36385, 0.466774, 0.672709, 0.943725, 1.21474, 1.75668", \
                        "0.031715, 0.0358365, 0.039514, 0.0439012, 0.0476708, 0.055278, 0.0666638, 0.0791197, 0.105935, 0.143606, 0.182709, 0.260886, 0.363877, 0.466794, 0.672703, 0.943763, 1.21471, 1.75672", \
                        "0.0376914, 0.0424133, 0.0465881, 0.0515155, 0.0560015, 0.0639214, 0.0739265, 0.0851186, 0.109879, 0.145421, 0.182965, 0.260892, 0.363835, 0.466821, 0.672657, 0.943705, 1.21467, 1.75665", \
                        "0.0431788, 0.048516, 0.053169, 0.0586227, 0.0635347, 0.0723706, 0.0824037, 0.0925903, 0.115487, 0.149039, 0.184916, 0.260923, 0.363881, 0.466779, 0.672654, 0.943584, 1.21461, 1.75677", \
                        "0.052981, 0.0594796, 0.0651189, 0.0716075, 0.0774067, 0.0876385, 0.0993764, 0.109955, 0.12992, 0.159846, 0.19279, 0.26388, 0.363792, 0.46671, 0.672527, 0.943512, 1.21451, 1.75648", \
                        "0.0629276, 0.070663, 0.0773087, 0.0849792, 0.0917684, 0.103636, 0.117029, 0.12888, 0.149818, 0.176418, 0.206315, 0.27233, 0.367007, 0.466916, 0.672538, 0.943506, 1.21451, 1.75649", \
                        "0.071886, 0.0807154, 0.0883505, 0.0971241, 0.104875, 0.118291, 0.133245, 0.146399, 0.169407, 0.195756, 0.223013, 0.284405, 0.374218, 0.470148, 0.672515, 0.943522, 1.21451, 1.75649", \
                        "0.0801252, 0.0899374, 0.0984256, 0.108256, 0.116904, 0.131847, 0.148413, 0.162807, 0.187722, 0.216076, 0.2419, 0.299252, 0.384541, 0.476699, 0.673203, 0.943521, 1.21451, 1.75648", \
                        "0.0878825, 0.0985226, 0.107833, 0.118608, 0.128082, 0.144535, 0.162652, 0.178289, 0.205154, 0.235331, 0.262235, 0.31612, 0.397167, 0.485771, 0.676565, 0.943523, 1.2145, 1.75649", \
                        "0.104406, 0.116752, 0.127653, 0.140337, 0.151595, 0.17114, 0.192647, 0.211082, 0.242356, 0.276916, 0.307085, 0.360318, 0.432994, 0.514133, 0.692627, 0.947092, 1.21451, 1.75649", \
                        "0.119708, 0.133383, 0.145614, 0.159908, 0.172764, 0.195034, 0.219664, 0.240745, 0.276241, 0.315071, 0.348575, 0.406735, 0.475409, 0.549995, 0.717333, 0.960004, 1.21785, 1.75648", \
                        "0.134201, 0.149019, 0.162302, 0.178055, 0.192239, 0.216929, 0.24445, 0.268012, 0.307652, 0.350555, 0.387351, 0.45043, 0.521876, 0.591265, 0.748382, 0.980054, 1.22886, 1.75649", \
                        "0.148132, 0.163949, 0.17823, 0.195172, 0.210472, 0.237439, 0.267553, 0.293428, 0.336952, 0.38391, 0.423895, 0.491862, 0.567968, 0.636215, 0.784318, 1.0057, 1.24591, 1.7597");
                }
                cell_fall ("delay_template_18x18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.033847175, 0.04365985, 0.0632852, 0.0891229, 0.1149606, 0.166636");
                    values ("0.0159654, 0.0184723, 0.0208832, 0.0239689, 0.0269888, 0.0329238, 0.0406364, 0.048292, 0.0635309, 0.0835287, 0.103508, 0.143415, 0.195945, 0.248447, 0.353481, 0.49174, 0.629957, 0.906387", \
                        "0.019928, 0.0224167, 0.0248471, 0.0279772, 0.0310476, 0.037073, 0.0448687, 0.0525838, 0.0678996, 0.0879574, 0.107964, 0.147921, 0.200461, 0.252999, 0.358004, 0.496252, 0.634531, 0.910965", \
                        "0.0236065, 0.0268188, 0.0296615, 0.0329559, 0.0360209, 0.0420595, 0.0498957, 0.0576448, 0.0730145, 0.0931206, 0.113157, 0.153149, 0.205724, 0.258254, 0.363315, 0.501552, 0.639845, 0.916265", \
                        "0.0262484, 0.0300425, 0.0334013, 0.0373527, 0.0409171, 0.0471984, 0.0550284, 0.0627868, 0.0781854, 0.0983183, 0.118374, 0.158392, 0.210977, 0.263527, 0.368609, 0.50685, 0.645111, 0.921592", \
                        "0.0285721, 0.0329494, 0.0368195, 0.0413832, 0.0454962, 0.05278, 0.0610505, 0.0687995, 0.0841976, 0.104345, 0.124417, 0.164458, 0.217075, 0.26963, 0.374715, 0.512983, 0.651279, 0.92772", \
                        "0.0303777, 0.0352736, 0.0396096, 0.0447137, 0.0493146, 0.0574563, 0.0667265, 0.0748849, 0.0902648, 0.110414, 0.130491, 0.170543, 0.223165, 0.275728, 0.380825, 0.519132, 0.657367, 0.933812", \
                        "0.032923, 0.0387528, 0.0439205, 0.0499794, 0.0554485, 0.0650945, 0.0760728, 0.0857385, 0.102531, 0.122642, 0.142709, 0.182749, 0.235393, 0.28797, 0.393045, 0.531385, 0.669655, 0.946102", \
                        "0.0347046, 0.0414655, 0.0474478, 0.0544862, 0.0608108, 0.0720115, 0.0846993, 0.0958616, 0.115203, 0.136873, 0.156899, 0.196911, 0.249526, 0.302115, 0.407215, 0.545533, 0.683767, 0.960266", \
                        "0.0356414, 0.0432643, 0.0499891, 0.0578758, 0.0649832, 0.0775493, 0.0917906, 0.104281, 0.125919, 0.150095, 0.171192, 0.211146, 0.263727, 0.316281, 0.421357, 0.559703, 0.697975, 0.974426", \
                        "0.0359299, 0.0449984, 0.0530252, 0.0624512, 0.0709375, 0.0859175, 0.102843, 0.117738, 0.143434, 0.172036, 0.196913, 0.239797, 0.292252, 0.344744, 0.449754, 0.588006, 0.726248, 1.00272", \
                        "0.0345342, 0.0450464, 0.0543689, 0.0653193, 0.0751472, 0.0925246, 0.112203, 0.129499, 0.159247, 0.192382, 0.221081, 0.270349, 0.32537, 0.37774, 0.482627, 0.620802, 0.759003, 1.03544", \
                        "0.0319402, 0.0437333, 0.0541767, 0.0664424, 0.0775292, 0.097038, 0.119137, 0.138546, 0.171959, 0.209108, 0.24125, 0.296327, 0.357386, 0.410913, 0.515628, 0.65369, 0.791835, 1.0682", \
                        "0.0285234, 0.0414468, 0.0529017, 0.0663836, 0.0785327, 0.0999912, 0.124341, 0.14565, 0.18242, 0.223221, 0.258554, 0.318939, 0.385733, 0.44368, 0.54875, 0.686669, 0.824737, 1.10102", \
                        "0.0244808, 0.038452, 0.0508264, 0.0654147, 0.0785826, 0.101809, 0.128183, 0.151307, 0.191166, 0.23537, 0.273622, 0.338961, 0.411119, 0.473591, 0.581985, 0.719737, 0.857707, 1.13389", \
                        "0.0135208, 0.0296079, 0.043873, 0.0606869, 0.0758747, 0.102756, 0.133324, 0.160159, 0.206423, 0.257752, 0.302107, 0.377821, 0.461205, 0.533195, 0.656362, 0.796265, 0.933957, 1.20983", \
                        "0.0008967, 0.0188268, 0.0347282, 0.0534991, 0.0704641, 0.100544, 0.134767, 0.16485, 0.2168, 0.274444, 0.324264, 0.409243, 0.502716, 0.583246, 0.720723, 0.872845, 1.01054, 1.28602", \
                        "-0.012837, 0.006726, 0.024092, 0.044598, 0.063156, 0.096122, 0.133602, 0.166623, 0.223659, 0.287046, 0.341852, 0.435282, 0.537997, 0.626395, 0.777019, 0.943245, 1.08741, 1.36243", \
                        "-0.027424, -0.006405, 0.012322, 0.034447, 0.054424, 0.089956, 0.130486, 0.166136, 0.22789, 0.296557, 0.355952, 0.457212, 0.568487, 0.664191, 0.827082, 1.00648, 1.16165, 1.43906");
                }
                fall_transition ("delay_template_18x18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.033847175, 0.04365985, 0.0632852, 0.0891229, 0.1149606, 0.166636");
                    values ("0.010368, 0.013301, 0.01623, 0.0200869, 0.0239389, 0.0316406, 0.0417731, 0.0519008, 0.0721533, 0.0988188, 0.125499, 0.178803, 0.249015, 0.319214, 0.45958, 0.644468, 0.829345, 1.19894", \
                        "0.0112149, 0.0137357, 0.0164137, 0.0200771, 0.0239316, 0.031638, 0.0417733, 0.0519003, 0.0721614, 0.0988115, 0.125484, 0.178811, 0.248989, 0.319237, 0.45962, 0.644498, 0.829361, 1.19923", \
                        "0.0143432, 0.0164753, 0.0186684, 0.0217907, 0.025103, 0.0321104, 0.0418022, 0.051899, 0.0721624, 0.0988297, 0.125479, 0.178796, 0.249027, 0.319235, 0.45964, 0.644508, 0.829333, 1.19893", \
                        "0.0165213, 0.019418, 0.0220688, 0.0247733, 0.0276814, 0.0339843, 0.0429495, 0.0523789, 0.0721621, 0.098816, 0.125485, 0.178828, 0.249008, 0.319209, 0.459596, 0.644502, 0.829277, 1.19917", \
                        "0.0190908, 0.0222119, 0.0250642, 0.0285256, 0.031564, 0.0372061, 0.0453905, 0.0541747, 0.0728446, 0.0988234, 0.125489, 0.178813, 0.249012, 0.319238, 0.459615, 0.644443, 0.829398, 1.19918", \
                        "0.0215793, 0.0249655, 0.0280055, 0.0316817, 0.0350881, 0.0411051, 0.0486402, 0.0568123, 0.0744896, 0.0994051, 0.125482, 0.178822, 0.249034, 0.319196, 0.459595, 0.644455, 0.8293, 1.19895", \
                        "0.0262999, 0.0301572, 0.0336039, 0.0377151, 0.0414837, 0.0483699, 0.0565415, 0.0638182, 0.0797196, 0.102707, 0.127207, 0.178821, 0.249024, 0.319237, 0.45962, 0.644449, 0.829343, 1.19923", \
                        "0.031279, 0.0357023, 0.0395855, 0.0441922, 0.0484048, 0.0559718, 0.0648502, 0.0730273, 0.087814, 0.108829, 0.131658, 0.180626, 0.24904, 0.319229, 0.45964, 0.644454, 0.829221, 1.19902", \
                        "0.0358838, 0.040828, 0.0451542, 0.0502408, 0.0548415, 0.063077, 0.072711, 0.0813885, 0.0971555, 0.116677, 0.138017, 0.184469, 0.250286, 0.31923, 0.459652, 0.644471, 0.829393, 1.19903", \
                        "0.0442644, 0.0501774, 0.055314, 0.0612937, 0.0666849, 0.0762037, 0.087158, 0.097012, 0.114557, 0.135195, 0.154359, 0.196326, 0.257347, 0.322359, 0.459567, 0.644377, 0.829173, 1.19878", \
                        "0.0530151, 0.0598774, 0.0658419, 0.0727791, 0.0789873, 0.0898925, 0.102357, 0.113404, 0.132908, 0.155496, 0.175967, 0.214674, 0.270818, 0.33172, 0.462242, 0.644375, 0.829153, 1.19878", \
                        "0.0610937, 0.0688064, 0.0755358, 0.0833047, 0.0902639, 0.102482, 0.116274, 0.128485, 0.149831, 0.174335, 0.19631, 0.235965, 0.28813, 0.345356, 0.469703, 0.645545, 0.829173, 1.19878", \
                        "0.0687337, 0.0772034, 0.0845807, 0.0931589, 0.100818, 0.114235, 0.129357, 0.142633, 0.165781, 0.19209, 0.215532, 0.257573, 0.308216, 0.362079, 0.480686, 0.650491, 0.829623, 1.19878", \
                        "0.0759866, 0.0851589, 0.0931493, 0.102454, 0.110764, 0.125256, 0.141634, 0.155971, 0.180856, 0.208889, 0.233807, 0.278034, 0.329844, 0.381195, 0.494475, 0.658549, 0.832957, 1.19878", \
                        "0.0917809, 0.102341, 0.111603, 0.122382, 0.131969, 0.148855, 0.16784, 0.184421, 0.212963, 0.244887, 0.272909, 0.322136, 0.378936, 0.430435, 0.534056, 0.686083, 0.85043, 1.20101", \
                        "0.106575, 0.118386, 0.128707, 0.140775, 0.151535, 0.170473, 0.19184, 0.210399, 0.242358, 0.27785, 0.308879, 0.362847, 0.424379, 0.479705, 0.581121, 0.722836, 0.87797, 1.2135", \
                        "0.120722, 0.133598, 0.144893, 0.158113, 0.169953, 0.190749, 0.214167, 0.234626, 0.269699, 0.308612, 0.342442, 0.400918, 0.46703, 0.525996, 0.631712, 0.766116, 0.912912, 1.23445", \
                        "0.134351, 0.148191, 0.160369, 0.174627, 0.187409, 0.20991, 0.235315, 0.257459, 0.295482, 0.337615, 0.374082, 0.436854, 0.507385, 0.569885, 0.681039, 0.813951, 0.953557, 1.26199");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_17x17") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.756900125, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.033847175, 0.04365985, 0.0632852, 0.1149606, 0.166636");
                    values ("0.0283275, 0.0316169, 0.0348384, 0.0390083, 0.0431286, 0.0512762, 0.0618941, 0.0724467, 0.0934536, 0.121013, 0.148522, 0.203476, 0.27576, 0.348017, 0.492491, 0.872821, 1.2531", \
                        "0.0336772, 0.0369903, 0.0402383, 0.0444482, 0.0486073, 0.0568239, 0.0675147, 0.0781228, 0.0992064, 0.12683, 0.15438, 0.209379, 0.281698, 0.353975, 0.498467, 0.878822, 1.25912", \
                        "0.0403569, 0.0436408, 0.0468739, 0.0510774, 0.0552371, 0.0634664, 0.0741845, 0.0848212, 0.105955, 0.133626, 0.16121, 0.216254, 0.288606, 0.360904, 0.505424, 0.885805, 1.26612", \
                        "0.047274, 0.050515, 0.0537203, 0.0578994, 0.0620434, 0.0702579, 0.0809739, 0.091617, 0.112772, 0.140472, 0.168079, 0.223156, 0.295539, 0.367851, 0.512391, 0.892785, 1.27312", \
                        "0.0619373, 0.0659133, 0.0695727, 0.0739885, 0.0780818, 0.0862306, 0.0968971, 0.107516, 0.128661, 0.156377, 0.184009, 0.23913, 0.311557, 0.383902, 0.52848, 0.908924, 1.28925", \
                        "0.0743111, 0.079058, 0.0834147, 0.0886983, 0.0935762, 0.102426, 0.113043, 0.123621, 0.144718, 0.172411, 0.200039, 0.255174, 0.327621, 0.399985, 0.544591, 0.925084, 1.30544", \
                        "0.0869116, 0.0924499, 0.0975366, 0.103697, 0.109372, 0.119643, 0.131596, 0.142326, 0.163359, 0.191002, 0.218608, 0.273729, 0.346181, 0.418552, 0.563185, 0.943706, 1.32408", \
                        "0.0982706, 0.10454, 0.110292, 0.11725, 0.123658, 0.135237, 0.148676, 0.160674, 0.182097, 0.209683, 0.237254, 0.292342, 0.364783, 0.437158, 0.581793, 0.962336, 1.34272", \
                        "0.11852, 0.126081, 0.133019, 0.141415, 0.149141, 0.163087, 0.179219, 0.193577, 0.218704, 0.247224, 0.274717, 0.329708, 0.402091, 0.474443, 0.619069, 0.999611, 1.38001", \
                        "0.139129, 0.147985, 0.156118, 0.165968, 0.175042, 0.191405, 0.21032, 0.227119, 0.256423, 0.289317, 0.318071, 0.372948, 0.445235, 0.517534, 0.662115, 1.04264, 1.42304", \
                        "0.15783, 0.167817, 0.177008, 0.188153, 0.198425, 0.216969, 0.238401, 0.257427, 0.290554, 0.327622, 0.359898, 0.416313, 0.488496, 0.560729, 0.705237, 1.08571, 1.4661", \
                        "0.191572, 0.203479, 0.214478, 0.227856, 0.240213, 0.262571, 0.28846, 0.311446, 0.351443, 0.396066, 0.434765, 0.501016, 0.575276, 0.647357, 0.791673, 1.17196, 1.5523", \
                        "0.209506, 0.222367, 0.234272, 0.248771, 0.26218, 0.286482, 0.314663, 0.33971, 0.383293, 0.431904, 0.474002, 0.54592, 0.625303, 0.697389, 0.841587, 1.22173, 1.60202", \
                        "0.226652, 0.24039, 0.253109, 0.268632, 0.283018, 0.309116, 0.33943, 0.366397, 0.413359, 0.465731, 0.511057, 0.588373, 0.673483, 0.747488, 0.89156, 1.27154, 1.65177", \
                        "0.259176, 0.27445, 0.28864, 0.305992, 0.32211, 0.351446, 0.385632, 0.416107, 0.469282, 0.528632, 0.57998, 0.667408, 0.763314, 0.845806, 0.991657, 1.37128, 1.75135", \
                        "0.289937, 0.306567, 0.322042, 0.341, 0.358643, 0.390832, 0.428461, 0.462087, 0.520889, 0.586619, 0.643505, 0.74031, 0.846282, 0.937172, 1.0919, 1.47116, 1.85105", \
                        "0.319427, 0.337273, 0.353887, 0.37428, 0.393291, 0.42804, 0.468766, 0.50526, 0.569204, 0.640822, 0.702862, 0.808428, 0.923862, 1.0227, 1.19029, 1.57116, 1.95084");
                }
                rise_transition ("delay_template_17x17") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.756900125, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.033847175, 0.04365985, 0.0632852, 0.1149606, 0.166636");
                    values ("0.0205823, 0.0249081, 0.0292288, 0.0348984, 0.0405557, 0.0518857, 0.0667891, 0.081653, 0.111428, 0.150594, 0.189726, 0.267989, 0.370959, 0.473957, 0.679894, 1.22217, 1.76425", \
                        "0.0205844, 0.0249139, 0.0292231, 0.0348991, 0.0405619, 0.0518917, 0.0667756, 0.0816795, 0.111438, 0.150585, 0.18972, 0.267994, 0.370999, 0.473974, 0.679901, 1.22211, 1.76413", \
                        "0.0209001, 0.0249774, 0.0292208, 0.0348893, 0.0405666, 0.0518892, 0.0667909, 0.0816648, 0.111435, 0.150595, 0.189708, 0.267957, 0.371, 0.473957, 0.679921, 1.22191, 1.76415", \
                        "0.0226076, 0.0263512, 0.030204, 0.0354266, 0.0407905, 0.0518904, 0.0667894, 0.0816807, 0.111437, 0.150593, 0.189732, 0.268002, 0.370994, 0.47392, 0.67986, 1.22202, 1.76415", \
                        "0.0289403, 0.0319859, 0.0352318, 0.0396904, 0.0443859, 0.0542071, 0.0678313, 0.0819713, 0.111441, 0.150594, 0.189729, 0.268001, 0.370985, 0.473934, 0.679906, 1.22198, 1.76424", \
                        "0.0347373, 0.0385908, 0.0421372, 0.0461078, 0.0502517, 0.0590141, 0.0714611, 0.0845794, 0.112258, 0.150602, 0.189734, 0.267973, 0.370986, 0.473963, 0.679901, 1.22194, 1.76427", \
                        "0.0409355, 0.0453041, 0.0492778, 0.0540493, 0.0584436, 0.0663441, 0.077563, 0.089586, 0.115471, 0.151807, 0.189789, 0.267978, 0.370987, 0.473945, 0.679899, 1.22215, 1.76425", \
                        "0.0467268, 0.0515874, 0.055988, 0.0612278, 0.0660359, 0.0747241, 0.0850718, 0.096143, 0.120351, 0.15487, 0.19132, 0.268007, 0.371002, 0.473951, 0.679811, 1.22205, 1.76424", \
                        "0.0573123, 0.0631128, 0.0683157, 0.0744613, 0.0800607, 0.0900715, 0.101711, 0.11212, 0.133401, 0.164681, 0.198366, 0.270381, 0.370953, 0.473918, 0.679842, 1.22195, 1.764", \
                        "0.0681532, 0.0750039, 0.0811099, 0.0883012, 0.0947581, 0.106203, 0.119421, 0.131209, 0.152039, 0.180116, 0.210862, 0.278138, 0.373615, 0.47401, 0.679845, 1.22194, 1.764", \
                        "0.0779569, 0.0857786, 0.09275, 0.100903, 0.108195, 0.12114, 0.135819, 0.148823, 0.171654, 0.198337, 0.226707, 0.289558, 0.38038, 0.47693, 0.67984, 1.22195, 1.764", \
                        "0.0952774, 0.104896, 0.113415, 0.123336, 0.132329, 0.147952, 0.165515, 0.180941, 0.207564, 0.237639, 0.264496, 0.31995, 0.402346, 0.49176, 0.683478, 1.22195, 1.764", \
                        "0.104239, 0.114793, 0.124129, 0.13508, 0.144851, 0.162035, 0.181279, 0.197964, 0.226718, 0.25891, 0.287492, 0.340621, 0.418701, 0.50438, 0.689913, 1.22195, 1.764", \
                        "0.112662, 0.124051, 0.134202, 0.146084, 0.156729, 0.175318, 0.196071, 0.214056, 0.244911, 0.279286, 0.309407, 0.362937, 0.437113, 0.51922, 0.6989, 1.22195, 1.764", \
                        "0.128226, 0.141212, 0.152724, 0.166348, 0.178546, 0.199862, 0.223646, 0.244165, 0.279171, 0.317592, 0.351015, 0.409076, 0.478576, 0.554323, 0.722962, 1.22503, 1.764", \
                        "0.142646, 0.156945, 0.169775, 0.184929, 0.198511, 0.222342, 0.248895, 0.271926, 0.310801, 0.353293, 0.389843, 0.452825, 0.524235, 0.594784, 0.753388, 1.23565, 1.764", \
                        "0.156058, 0.171716, 0.185702, 0.20218, 0.217047, 0.243193, 0.272426, 0.297709, 0.340395, 0.386859, 0.426542, 0.49432, 0.570335, 0.639039, 0.788751, 1.25237, 1.76699");
                }
                cell_fall ("delay_template_17x17") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.756900125, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.033847175, 0.04365985, 0.0632852, 0.1149606, 0.166636");
                    values ("0.0195, 0.0219356, 0.02429, 0.0273182, 0.0302973, 0.0361813, 0.0438531, 0.051488, 0.0667008, 0.0866841, 0.106649, 0.146548, 0.199063, 0.25157, 0.356568, 0.633085, 0.909457", \
                        "0.0233125, 0.0257863, 0.0281846, 0.0312687, 0.0342965, 0.0402594, 0.0480014, 0.0556799, 0.0709497, 0.0909797, 0.110969, 0.150902, 0.203428, 0.25596, 0.360989, 0.637491, 0.913905", \
                        "0.027014, 0.0298115, 0.0324216, 0.0355835, 0.0386412, 0.0446472, 0.0524418, 0.0601596, 0.0754809, 0.0955485, 0.115569, 0.155534, 0.208084, 0.260619, 0.365654, 0.642147, 0.918607", \
                        "0.0299788, 0.0330729, 0.0359314, 0.0394544, 0.042789, 0.04899, 0.0568234, 0.0645749, 0.0799436, 0.100049, 0.120093, 0.160091, 0.212669, 0.265216, 0.370244, 0.646759, 0.92321", \
                        "0.0351381, 0.0390024, 0.0424949, 0.0467045, 0.0506007, 0.0577875, 0.0664878, 0.0746512, 0.0901451, 0.110338, 0.130442, 0.170507, 0.223143, 0.275718, 0.380792, 0.657396, 0.933836", \
                        "0.038682, 0.043298, 0.0474382, 0.0523769, 0.0568951, 0.0650635, 0.0747242, 0.0836398, 0.100184, 0.120567, 0.140736, 0.180889, 0.233574, 0.286202, 0.391335, 0.667917, 0.944405", \
                        "0.0414932, 0.0469075, 0.0517461, 0.057492, 0.0627122, 0.0720591, 0.0829085, 0.09273, 0.110612, 0.132177, 0.152525, 0.19279, 0.24556, 0.29822, 0.40342, 0.680099, 0.956585", \
                        "0.0433642, 0.0495174, 0.0550049, 0.0615029, 0.0673907, 0.0778809, 0.0899352, 0.100715, 0.120008, 0.142863, 0.164146, 0.204638, 0.2575, 0.310221, 0.415481, 0.692203, 0.968741", \
                        "0.0452018, 0.0527, 0.0593688, 0.0672436, 0.0743539, 0.0869608, 0.10133, 0.114025, 0.136276, 0.161866, 0.185147, 0.228054, 0.281267, 0.334111, 0.439494, 0.716359, 0.992969", \
                        "0.0452149, 0.0541046, 0.0619965, 0.0712963, 0.0796775, 0.094492, 0.111302, 0.126074, 0.151707, 0.180609, 0.206334, 0.252712, 0.308413, 0.361499, 0.467102, 0.744202, 1.02091", \
                        "0.0437308, 0.0538892, 0.0628938, 0.0734925, 0.0830323, 0.0998639, 0.118917, 0.13561, 0.164443, 0.196668, 0.224918, 0.274931, 0.333863, 0.388704, 0.494594, 0.771976, 1.04879", \
                        "0.0378759, 0.0502947, 0.0612861, 0.0742043, 0.0858147, 0.106264, 0.129354, 0.149518, 0.184198, 0.222612, 0.255933, 0.313514, 0.379216, 0.438943, 0.549192, 0.827313, 1.10442", \
                        "0.0333175, 0.0469082, 0.05893, 0.0730536, 0.0857426, 0.108082, 0.133281, 0.155273, 0.19304, 0.23478, 0.270866, 0.33283, 0.402599, 0.465228, 0.579621, 0.85908, 1.13639", \
                        "0.0281537, 0.0428384, 0.055823, 0.0710724, 0.0847722, 0.108883, 0.136073, 0.159789, 0.200473, 0.245374, 0.284115, 0.35034, 0.424261, 0.489878, 0.608448, 0.890756, 1.16829", \
                        "0.0165272, 0.0331827, 0.0479175, 0.0652257, 0.0807771, 0.108147, 0.139007, 0.165915, 0.212033, 0.262831, 0.306547, 0.380916, 0.463083, 0.534883, 0.662042, 0.953831, 1.23192", \
                        "0.003682, 0.022084, 0.038375, 0.057527, 0.074741, 0.105057, 0.139252, 0.169071, 0.220168, 0.276406, 0.324725, 0.406753, 0.496871, 0.57492, 0.711016, 1.01596, 1.29529", \
                        "-0.009995, 0.009972, 0.027663, 0.04848, 0.067208, 0.100214, 0.137471, 0.169979, 0.225691, 0.286996, 0.33964, 0.428854, 0.526544, 0.610738, 0.755985, 1.07469, 1.35841");
                }
                fall_transition ("delay_template_17x17") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.756900125, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.033847175, 0.04365985, 0.0632852, 0.1149606, 0.166636");
                    values ("0.0103802, 0.0133064, 0.0162342, 0.0200839, 0.0239381, 0.0316396, 0.0417732, 0.0519026, 0.0721622, 0.0988133, 0.125492, 0.178787, 0.248999, 0.319192, 0.459623, 0.829355, 1.199", \
                        "0.0106442, 0.0134218, 0.0162861, 0.0201052, 0.0239473, 0.0316408, 0.0417748, 0.051905, 0.0721494, 0.0988244, 0.125499, 0.178812, 0.249004, 0.319227, 0.459639, 0.829337, 1.19895", \
                        "0.0122879, 0.0147456, 0.017349, 0.0208802, 0.0244942, 0.031864, 0.0418036, 0.0519085, 0.07215, 0.0988193, 0.125498, 0.178826, 0.249018, 0.319241, 0.459557, 0.829292, 1.19923", \
                        "0.0141262, 0.0167109, 0.0192036, 0.0224274, 0.0258107, 0.0328598, 0.0424318, 0.0522025, 0.0721686, 0.0988163, 0.125484, 0.178826, 0.249035, 0.319227, 0.459644, 0.829269, 1.19901", \
                        "0.0183613, 0.0210773, 0.0237045, 0.0270849, 0.0304135, 0.0368862, 0.0455308, 0.0546331, 0.07355, 0.0992822, 0.125524, 0.1788, 0.249029, 0.319236, 0.459642, 0.829366, 1.19897", \
                        "0.0224865, 0.025434, 0.0282304, 0.031751, 0.0351627, 0.0417941, 0.0503415, 0.0587101, 0.0764934, 0.101168, 0.126683, 0.178926, 0.249001, 0.319197, 0.459611, 0.829286, 1.19893", \
                        "0.0269938, 0.0302225, 0.0332593, 0.0370162, 0.0406029, 0.0474424, 0.0561221, 0.0646057, 0.0813209, 0.104704, 0.129232, 0.180157, 0.249143, 0.319251, 0.459576, 0.829356, 1.19923", \
                        "0.0312647, 0.0347775, 0.0380519, 0.0420648, 0.045881, 0.0530393, 0.061934, 0.0705097, 0.087309, 0.109433, 0.132953, 0.182386, 0.2501, 0.319276, 0.459644, 0.829234, 1.19897", \
                        "0.0393063, 0.0433355, 0.0470654, 0.0515821, 0.0558535, 0.063709, 0.0732401, 0.0821845, 0.0993873, 0.121316, 0.143038, 0.189414, 0.254313, 0.321595, 0.459662, 0.829161, 1.19878", \
                        "0.0479593, 0.052492, 0.0567146, 0.061788, 0.0665302, 0.0751676, 0.0855699, 0.0951094, 0.113036, 0.135451, 0.157249, 0.200828, 0.262342, 0.327207, 0.461854, 0.829156, 1.19878", \
                        "0.056146, 0.0611779, 0.0657905, 0.0713842, 0.0765338, 0.086004, 0.0972089, 0.107473, 0.126355, 0.149363, 0.171473, 0.214845, 0.273083, 0.335328, 0.466417, 0.829167, 1.19878", \
                        "0.0716738, 0.0774251, 0.0827471, 0.0891661, 0.0952068, 0.106052, 0.118771, 0.130424, 0.151262, 0.176154, 0.199377, 0.243657, 0.300394, 0.357764, 0.481292, 0.832664, 1.19877", \
                        "0.0801587, 0.086281, 0.0919592, 0.0988749, 0.105298, 0.116875, 0.130516, 0.1428, 0.16483, 0.190793, 0.214847, 0.259988, 0.317187, 0.373576, 0.49277, 0.837228, 1.1994", \
                        "0.0884781, 0.0948734, 0.100865, 0.108154, 0.114984, 0.127315, 0.141759, 0.154702, 0.177878, 0.205059, 0.22989, 0.276142, 0.333883, 0.3904, 0.505961, 0.843398, 1.20154", \
                        "0.104379, 0.111346, 0.117907, 0.125974, 0.1334, 0.147108, 0.162964, 0.177336, 0.20276, 0.232182, 0.258802, 0.307454, 0.366846, 0.424055, 0.536701, 0.859968, 1.20969", \
                        "0.119477, 0.12688, 0.134013, 0.142762, 0.150894, 0.165705, 0.18304, 0.198656, 0.226217, 0.257837, 0.286217, 0.337429, 0.398867, 0.457245, 0.570578, 0.88147, 1.22235", \
                        "0.13387, 0.141741, 0.149288, 0.158724, 0.167454, 0.18339, 0.202124, 0.218898, 0.248494, 0.282234, 0.312375, 0.36628, 0.430061, 0.489765, 0.604336, 0.907054, 1.23895");
                }
            }
        }
    }
}

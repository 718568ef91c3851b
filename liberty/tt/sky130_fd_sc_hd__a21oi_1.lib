/*
 * Generated file, do not edit: written by approxeffort liberty under make, copied here by make reports.
 * Command: approxeffort liberty sky130_fd_sc_hd__a21oi_1
 * Corner tt, factor point x = (0, 0, 0, 0): nominal delvto and mulu0, 25 C, 1.8 V.
 * Tables: nominal sweep, 20 ngspice decks, run digest 06835d7f66a4223977391e7c8de7726f502416292539bb8df21e9c3f41e20058.
 * Simulator ngspice-45, kit models and netlist sha256 70fc1e3b241467e3e1dc87e5835469b5fba71debd2b218587012f5fd786e2b6e.
 * Header attributes and starting index points from the kit tt Liberty, with index points added where
 * the nominal sweep showed interpolation error over its share; every table value from the runs above.
 * Process surrogate (build/model): design on-cube, unseen-point gate worst 0.387 of the bound (5% or 2 ps), gate run digest ceda89df0b41236bfa6dc68fce205d30843b925038fbeb1b24d7bfbab3bf907e.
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
                    values ("0.0500548, 0.0613034, 0.0736466, 0.0856478, 0.112598, 0.139136, 0.16945, 0.199633, 0.259832, 0.397963, 0.535912, 0.853104, 1.17026", \
                        "0.054482, 0.06553, 0.0778932, 0.0900031, 0.117291, 0.144102, 0.174654, 0.205006, 0.265443, 0.403862, 0.54195, 0.859314, 1.17653", \
                        "0.0606799, 0.0714802, 0.0836791, 0.0957242, 0.12303, 0.149948, 0.180629, 0.211104, 0.271722, 0.410395, 0.548604, 0.866182, 1.18341", \
                        "0.066926, 0.0775698, 0.0896337, 0.101584, 0.128788, 0.155714, 0.186437, 0.216968, 0.277706, 0.416545, 0.5549, 0.872594, 1.1899", \
                        "0.0807785, 0.0913823, 0.103267, 0.115049, 0.142009, 0.168816, 0.199505, 0.23005, 0.290889, 0.430012, 0.568558, 0.886507, 1.20397", \
                        "0.0926952, 0.104586, 0.116695, 0.12843, 0.155225, 0.1819, 0.212504, 0.243022, 0.303848, 0.443072, 0.581735, 0.899863, 1.21746", \
                        "0.104824, 0.11774, 0.131259, 0.143659, 0.170452, 0.197041, 0.227561, 0.258017, 0.318785, 0.458003, 0.596738, 0.915012, 1.23273", \
                        "0.115944, 0.129907, 0.144322, 0.157684, 0.185641, 0.212208, 0.242669, 0.273084, 0.333781, 0.472989, 0.611762, 0.930148, 1.24793", \
                        "0.135738, 0.151964, 0.168289, 0.183154, 0.214166, 0.242431, 0.272943, 0.303326, 0.363933, 0.503045, 0.64182, 0.96033, 1.27826", \
                        "0.155527, 0.174416, 0.193067, 0.209753, 0.243887, 0.274588, 0.307413, 0.338202, 0.398835, 0.537889, 0.67664, 0.995211, 1.31323", \
                        "0.173056, 0.194503, 0.215477, 0.234027, 0.271361, 0.304413, 0.339373, 0.372202, 0.43374, 0.572826, 0.711569, 1.03016, 1.34825", \
                        "0.203787, 0.229869, 0.255202, 0.277369, 0.321144, 0.35895, 0.398198, 0.434533, 0.501703, 0.642788, 0.781609, 1.10026, 1.41841", \
                        "0.235047, 0.265686, 0.295428, 0.321385, 0.37221, 0.415448, 0.459627, 0.499986, 0.573523, 0.723267, 0.862404, 1.18123, 1.49945", \
                        "0.264021, 0.2985, 0.332028, 0.361308, 0.418552, 0.466958, 0.515975, 0.560293, 0.640128, 0.799961, 0.943109, 1.26228, 1.5806", \
                        "0.291861, 0.329603, 0.366389, 0.398575, 0.461568, 0.514769, 0.568396, 0.616603, 0.702628, 0.872417, 1.02253, 1.34332, 1.66181", \
                        "0.319138, 0.359687, 0.3993, 0.434039, 0.502182, 0.559779, 0.617752, 0.669688, 0.761785, 0.941382, 1.09837, 1.4243, 1.74302");
                }
                rise_transition ("delay_template_16x13") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0329327, 0.0464977, 0.0621092, 0.0777024, 0.113529, 0.149363, 0.190525, 0.231683, 0.313973, 0.503266, 0.69252, 1.12797, 1.56336", \
                        "0.0329613, 0.0465101, 0.0621161, 0.0777117, 0.113529, 0.149362, 0.190508, 0.231684, 0.313977, 0.503226, 0.692528, 1.12798, 1.56321", \
                        "0.0330103, 0.0465295, 0.0621233, 0.0777114, 0.113543, 0.149352, 0.190498, 0.231653, 0.313966, 0.503236, 0.692514, 1.12784, 1.56334", \
                        "0.0331234, 0.0465767, 0.0621457, 0.077723, 0.113541, 0.149326, 0.190497, 0.231685, 0.313943, 0.50324, 0.69251, 1.12787, 1.56309", \
                        "0.0350533, 0.0475593, 0.0624972, 0.0778622, 0.113554, 0.149353, 0.1905, 0.231676, 0.313955, 0.503253, 0.692511, 1.12794, 1.56336", \
                        "0.038808, 0.0505974, 0.0648038, 0.0793553, 0.113825, 0.149403, 0.190539, 0.231656, 0.31395, 0.503249, 0.692529, 1.12789, 1.56332", \
                        "0.0436958, 0.0551931, 0.0685787, 0.0825552, 0.115866, 0.150148, 0.19058, 0.231693, 0.31396, 0.503239, 0.692514, 1.12798, 1.56332", \
                        "0.0478743, 0.0602464, 0.0733242, 0.0866274, 0.118825, 0.152282, 0.191706, 0.231887, 0.31396, 0.503255, 0.692521, 1.12799, 1.56324", \
                        "0.0565491, 0.069285, 0.083327, 0.0969564, 0.126852, 0.158621, 0.196475, 0.235311, 0.314823, 0.503155, 0.69237, 1.1277, 1.563", \
                        "0.0666705, 0.0799228, 0.0943633, 0.10827, 0.13893, 0.168576, 0.204586, 0.241911, 0.318984, 0.503289, 0.692364, 1.12769, 1.56301", \
                        "0.0766351, 0.0904954, 0.105431, 0.119685, 0.150913, 0.180895, 0.214897, 0.250719, 0.32534, 0.505623, 0.692393, 1.1277, 1.56301", \
                        "0.0957594, 0.110896, 0.126984, 0.14203, 0.174539, 0.205459, 0.239863, 0.273365, 0.34308, 0.515434, 0.696414, 1.12769, 1.56301", \
                        "0.116471, 0.133014, 0.150452, 0.166658, 0.200949, 0.233009, 0.268324, 0.302713, 0.369761, 0.533139, 0.707713, 1.12899, 1.563", \
                        "0.135874, 0.153595, 0.17229, 0.189717, 0.22616, 0.259604, 0.296065, 0.331238, 0.399456, 0.555931, 0.724254, 1.13545, 1.56328", \
                        "0.154062, 0.172801, 0.19281, 0.211349, 0.249944, 0.285053, 0.322906, 0.359012, 0.428467, 0.582642, 0.7449, 1.14618, 1.56708", \
                        "0.171092, 0.190759, 0.211937, 0.231607, 0.272515, 0.309298, 0.348662, 0.385895, 0.45686, 0.612333, 0.768878, 1.16046, 1.57448");
                }
                cell_fall ("delay_template_16x13") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0225619, 0.0267574, 0.031318, 0.0357201, 0.045536, 0.0551267, 0.0660208, 0.076831, 0.0983148, 0.147441, 0.196399, 0.308823, 0.42113", \
                        "0.0267473, 0.0309496, 0.0355309, 0.039954, 0.0498041, 0.0594165, 0.0703268, 0.0811479, 0.102646, 0.151787, 0.200752, 0.313184, 0.425494", \
                        "0.0321238, 0.0361364, 0.0406559, 0.0450662, 0.0549297, 0.0645605, 0.0754868, 0.0863195, 0.107832, 0.156991, 0.205965, 0.318405, 0.43072", \
                        "0.0368689, 0.0414363, 0.0460045, 0.0503353, 0.0601514, 0.0697826, 0.0807171, 0.0915573, 0.113081, 0.162253, 0.211233, 0.323681, 0.435998", \
                        "0.0449492, 0.0507585, 0.0566097, 0.0618637, 0.0724814, 0.0820224, 0.0929234, 0.103759, 0.125286, 0.174469, 0.223455, 0.33591, 0.448232", \
                        "0.0507944, 0.0576348, 0.0645399, 0.0707398, 0.0832402, 0.0941179, 0.105316, 0.116097, 0.137591, 0.186755, 0.235735, 0.348185, 0.460505", \
                        "0.0558948, 0.0637639, 0.0717248, 0.07888, 0.0932961, 0.105814, 0.118666, 0.130341, 0.151878, 0.200983, 0.24994, 0.362368, 0.474678", \
                        "0.0598213, 0.0686036, 0.0775043, 0.0855107, 0.101648, 0.115647, 0.129996, 0.143005, 0.166236, 0.215273, 0.264193, 0.376583, 0.488877", \
                        "0.0653249, 0.0757106, 0.0862613, 0.0957647, 0.114934, 0.131558, 0.148572, 0.163964, 0.191359, 0.244025, 0.292828, 0.405095, 0.517334", \
                        "0.0690925, 0.0810808, 0.0932796, 0.10428, 0.126489, 0.145752, 0.165455, 0.183264, 0.214896, 0.275327, 0.326023, 0.438088, 0.550231", \
                        "0.0710237, 0.084434, 0.0980978, 0.110431, 0.135347, 0.156966, 0.179077, 0.199053, 0.234495, 0.302024, 0.358225, 0.471213, 0.583228", \
                        "0.0712653, 0.0871527, 0.103377, 0.11804, 0.147703, 0.173459, 0.199809, 0.223606, 0.26579, 0.345934, 0.412331, 0.537776, 0.649505", \
                        "0.067635, 0.0859736, 0.104731, 0.121705, 0.156083, 0.185969, 0.216556, 0.244182, 0.293142, 0.386023, 0.462763, 0.607088, 0.726305", \
                        "0.0612657, 0.081759, 0.102747, 0.121759, 0.160303, 0.193844, 0.22819, 0.259222, 0.314224, 0.418506, 0.504542, 0.665904, 0.798649", \
                        "0.052964, 0.075402, 0.098402, 0.119251, 0.161556, 0.198404, 0.236164, 0.270291, 0.330797, 0.445496, 0.540054, 0.717076, 0.862316", \
                        "0.04321, 0.067429, 0.092274, 0.114806, 0.160565, 0.200451, 0.241347, 0.27833, 0.343917, 0.468266, 0.570735, 0.762342, 0.919253");
                }
                fall_transition ("delay_template_16x13") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0171388, 0.0218716, 0.0272569, 0.0326105, 0.0449082, 0.0571958, 0.0713337, 0.0854941, 0.113823, 0.179033, 0.24427, 0.394331, 0.544404", \
                        "0.0168039, 0.0216749, 0.0271533, 0.032553, 0.0448818, 0.0571889, 0.071333, 0.0854935, 0.113818, 0.17903, 0.244264, 0.394363, 0.544405", \
                        "0.0179818, 0.0222856, 0.0273626, 0.0325495, 0.0448031, 0.0571516, 0.0713294, 0.0854881, 0.113816, 0.179016, 0.244272, 0.394362, 0.544418", \
                        "0.0205385, 0.0243482, 0.0289762, 0.0337717, 0.0452618, 0.0571862, 0.0712964, 0.0854798, 0.113818, 0.179041, 0.244258, 0.394341, 0.544393", \
                        "0.0255724, 0.030433, 0.035403, 0.0395935, 0.0495585, 0.0602089, 0.0730317, 0.0863231, 0.113849, 0.179029, 0.244274, 0.394362, 0.544425", \
                        "0.0302893, 0.0357757, 0.0412945, 0.0462972, 0.0563736, 0.0659387, 0.0776518, 0.0899589, 0.115761, 0.179006, 0.244275, 0.394336, 0.544401", \
                        "0.0354208, 0.0415824, 0.0477479, 0.0532523, 0.0644914, 0.0744422, 0.085153, 0.0964358, 0.120443, 0.180418, 0.244282, 0.394362, 0.54436", \
                        "0.0402417, 0.0470584, 0.0537965, 0.059816, 0.0719908, 0.0827301, 0.0939618, 0.104526, 0.126964, 0.183941, 0.245373, 0.394365, 0.544445", \
                        "0.0491028, 0.0571372, 0.0650245, 0.0719826, 0.0858847, 0.0980155, 0.110595, 0.122202, 0.143496, 0.195225, 0.252301, 0.394748, 0.544336", \
                        "0.0583475, 0.067685, 0.0767688, 0.0847644, 0.100549, 0.114139, 0.128159, 0.140958, 0.164199, 0.212942, 0.265605, 0.399958, 0.544642", \
                        "0.0668258, 0.0773621, 0.0876199, 0.0965655, 0.114109, 0.129119, 0.144431, 0.158385, 0.183529, 0.233578, 0.282731, 0.409761, 0.54871", \
                        "0.0822683, 0.0949575, 0.107249, 0.11796, 0.138825, 0.156424, 0.174269, 0.190302, 0.218982, 0.275067, 0.323891, 0.438828, 0.56732", \
                        "0.0983219, 0.113248, 0.127627, 0.140138, 0.164448, 0.184825, 0.205289, 0.223584, 0.256062, 0.318595, 0.37223, 0.482486, 0.600575", \
                        "0.113045, 0.129972, 0.146302, 0.160424, 0.187868, 0.210756, 0.233734, 0.254141, 0.290152, 0.358791, 0.416963, 0.531975, 0.642398", \
                        "0.126888, 0.145642, 0.163749, 0.17935, 0.209664, 0.234946, 0.260236, 0.282682, 0.321987, 0.39646, 0.458925, 0.581244, 0.689822", \
                        "0.139976, 0.16048, 0.180188, 0.197225, 0.230265, 0.257794, 0.285207, 0.309534, 0.352028, 0.432042, 0.498713, 0.628014, 0.740134");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_14x12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0674411, 0.0778296, 0.0895654, 0.101173, 0.127634, 0.153924, 0.214149, 0.274222, 0.412237, 0.550153, 0.867321, 1.18444", \
                        "0.0724963, 0.0829673, 0.0947999, 0.106496, 0.133116, 0.159519, 0.219903, 0.280065, 0.418188, 0.556157, 0.873388, 1.19051", \
                        "0.0851583, 0.0955762, 0.107391, 0.119098, 0.145791, 0.172283, 0.232846, 0.293137, 0.431439, 0.569505, 0.886866, 1.20405", \
                        "0.0991729, 0.109535, 0.121298, 0.132966, 0.159615, 0.186098, 0.246703, 0.307055, 0.445474, 0.583622, 0.901086, 1.21834", \
                        "0.112761, 0.123138, 0.134878, 0.146519, 0.173121, 0.199578, 0.260168, 0.320537, 0.459017, 0.597214, 0.914763, 1.23206", \
                        "0.14, 0.152025, 0.165016, 0.177242, 0.203886, 0.230316, 0.290866, 0.351228, 0.489758, 0.628025, 0.945686, 1.26308", \
                        "0.163704, 0.177135, 0.191472, 0.204987, 0.234016, 0.260853, 0.321437, 0.381805, 0.520352, 0.658646, 0.976383, 1.29383", \
                        "0.188112, 0.20324, 0.219182, 0.234052, 0.265607, 0.294752, 0.356561, 0.416987, 0.555589, 0.693916, 1.01172, 1.32923", \
                        "0.210121, 0.22698, 0.244564, 0.260818, 0.294926, 0.32608, 0.39143, 0.452092, 0.590797, 0.729168, 1.04704, 1.36459", \
                        "0.24905, 0.269232, 0.290076, 0.309117, 0.348375, 0.383552, 0.455842, 0.521249, 0.661105, 0.799631, 1.11767, 1.43531", \
                        "0.288426, 0.312055, 0.336381, 0.358481, 0.403574, 0.443369, 0.523606, 0.594888, 0.741887, 0.880724, 1.19904, 1.51681", \
                        "0.324293, 0.350929, 0.378351, 0.403235, 0.453813, 0.498097, 0.586169, 0.663243, 0.819864, 0.961637, 1.28035, 1.59828", \
                        "0.358053, 0.387306, 0.417455, 0.444828, 0.500438, 0.54897, 0.644679, 0.727457, 0.893489, 1.04172, 1.36159, 1.67973", \
                        "0.390502, 0.422031, 0.454587, 0.484188, 0.54437, 0.596859, 0.699918, 0.78829, 0.96359, 1.11845, 1.44272, 1.76112");
                }
                rise_transition ("delay_template_14x12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0463616, 0.0600974, 0.0758157, 0.0914934, 0.127485, 0.163419, 0.245895, 0.328303, 0.517822, 0.707226, 1.14283, 1.57808", \
                        "0.0463726, 0.0600902, 0.0758294, 0.0915171, 0.127481, 0.163414, 0.245926, 0.328307, 0.517826, 0.707221, 1.14275, 1.57813", \
                        "0.0464039, 0.0601033, 0.0758359, 0.0915166, 0.127497, 0.163426, 0.245926, 0.328337, 0.517826, 0.707113, 1.14275, 1.57808", \
                        "0.0468021, 0.0602916, 0.0759126, 0.0915428, 0.127487, 0.163415, 0.245895, 0.32832, 0.517826, 0.707212, 1.14282, 1.5783", \
                        "0.0492379, 0.0620453, 0.0769535, 0.0920074, 0.127552, 0.163422, 0.245926, 0.328272, 0.517771, 0.707162, 1.14282, 1.57815", \
                        "0.0575858, 0.069561, 0.0833963, 0.0975728, 0.130978, 0.165209, 0.245963, 0.328277, 0.517736, 0.707219, 1.14278, 1.57824", \
                        "0.0658033, 0.0785804, 0.0926916, 0.106054, 0.137651, 0.170436, 0.248492, 0.328717, 0.517742, 0.707087, 1.14261, 1.57806", \
                        "0.0755509, 0.0887811, 0.103273, 0.117281, 0.148005, 0.179087, 0.254227, 0.332235, 0.51778, 0.707067, 1.1426, 1.57805", \
                        "0.0853126, 0.0990578, 0.113975, 0.128306, 0.15982, 0.190013, 0.262114, 0.337897, 0.519596, 0.707089, 1.14261, 1.57806", \
                        "0.104331, 0.119259, 0.1351, 0.150201, 0.182865, 0.214037, 0.282911, 0.354297, 0.528536, 0.710466, 1.14261, 1.57805", \
                        "0.125014, 0.14132, 0.15851, 0.174591, 0.208949, 0.24116, 0.31138, 0.379294, 0.545204, 0.721009, 1.14363, 1.57806", \
                        "0.144158, 0.161921, 0.180438, 0.197702, 0.234001, 0.267535, 0.339551, 0.408262, 0.566976, 0.73676, 1.14963, 1.57821", \
                        "0.161977, 0.181151, 0.201068, 0.219467, 0.257852, 0.29291, 0.367065, 0.436956, 0.592667, 0.75667, 1.1599, 1.58169", \
                        "0.178481, 0.198977, 0.220324, 0.239881, 0.280527, 0.317212, 0.393872, 0.465161, 0.621349, 0.779885, 1.17367, 1.58876");
                }
                cell_fall ("delay_template_14x12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.025748, 0.0299238, 0.0344705, 0.038864, 0.0486688, 0.0582537, 0.0799511, 0.101432, 0.150554, 0.199511, 0.311933, 0.424239", \
                        "0.0298372, 0.0340222, 0.0385825, 0.0429886, 0.0528132, 0.0624102, 0.0841225, 0.10561, 0.154741, 0.203701, 0.316127, 0.428435", \
                        "0.0384982, 0.0429266, 0.0475802, 0.0519746, 0.0618224, 0.0714546, 0.0932213, 0.114739, 0.163904, 0.212881, 0.325324, 0.43764", \
                        "0.0463087, 0.0513648, 0.0566353, 0.0615433, 0.0720124, 0.0817538, 0.103594, 0.125163, 0.174387, 0.223393, 0.335869, 0.448199", \
                        "0.0524849, 0.0582489, 0.0641763, 0.06962, 0.0810444, 0.0915498, 0.113889, 0.135522, 0.184828, 0.233874, 0.346393, 0.458743", \
                        "0.0626516, 0.0699988, 0.0774892, 0.0842744, 0.0981464, 0.110489, 0.135841, 0.158935, 0.208733, 0.257913, 0.370576, 0.482993", \
                        "0.0693309, 0.0780843, 0.0869988, 0.0950536, 0.111397, 0.12572, 0.154351, 0.179708, 0.232347, 0.28178, 0.394652, 0.507163", \
                        "0.0743748, 0.0845797, 0.094976, 0.104361, 0.123348, 0.139887, 0.172449, 0.20059, 0.25747, 0.309018, 0.422264, 0.534923", \
                        "0.0774748, 0.089005, 0.100755, 0.111358, 0.132781, 0.15139, 0.187787, 0.218823, 0.28014, 0.334622, 0.449728, 0.562572", \
                        "0.0797633, 0.0936749, 0.107858, 0.120655, 0.146476, 0.168848, 0.212358, 0.249044, 0.319658, 0.380259, 0.503621, 0.61755", \
                        "0.0781286, 0.0944606, 0.111125, 0.126161, 0.156487, 0.182728, 0.233618, 0.276312, 0.357522, 0.425603, 0.559881, 0.679922", \
                        "0.0734923, 0.0919921, 0.110885, 0.127937, 0.162325, 0.192066, 0.249668, 0.297872, 0.389079, 0.464697, 0.610406, 0.737723", \
                        "0.066764, 0.087235, 0.108157, 0.127051, 0.165162, 0.198122, 0.261915, 0.315229, 0.415811, 0.498714, 0.656173, 0.790978", \
                        "0.058493, 0.080773, 0.103564, 0.124157, 0.165717, 0.201667, 0.271231, 0.32933, 0.438734, 0.528606, 0.697802, 0.840362");
                }
                fall_transition ("delay_template_14x12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00115039, 0.001898585, 0.00264678, 0.004368215, 0.00608965, 0.010050275, 0.0140109, 0.02312345, 0.032236, 0.05320185, 0.0741677");
                    values ("0.0170849, 0.0218303, 0.027228, 0.0325941, 0.0448979, 0.0571904, 0.0854927, 0.113822, 0.17903, 0.244261, 0.394324, 0.544446", \
                        "0.0169501, 0.0217433, 0.0271746, 0.0325646, 0.0448879, 0.0571866, 0.0854921, 0.113819, 0.179019, 0.244266, 0.394296, 0.544375", \
                        "0.0188462, 0.0231064, 0.0281456, 0.0332568, 0.0451624, 0.0572318, 0.0854839, 0.113804, 0.179014, 0.244259, 0.394333, 0.544399", \
                        "0.0226071, 0.0269413, 0.0317715, 0.0364262, 0.0474855, 0.0589465, 0.0861015, 0.113924, 0.179021, 0.244271, 0.39432, 0.544422", \
                        "0.0264847, 0.0310059, 0.0359627, 0.0407756, 0.0514743, 0.0621814, 0.0881692, 0.115162, 0.179073, 0.244269, 0.394331, 0.544398", \
                        "0.035105, 0.0402934, 0.045787, 0.0509526, 0.0621797, 0.0729002, 0.0968254, 0.121632, 0.182235, 0.245309, 0.394371, 0.544416", \
                        "0.0430701, 0.0489682, 0.0551085, 0.0608007, 0.0728284, 0.0840105, 0.108381, 0.131941, 0.188867, 0.249473, 0.394949, 0.544347", \
                        "0.0516067, 0.0582824, 0.0651631, 0.0714808, 0.0845822, 0.0964922, 0.121726, 0.145655, 0.19976, 0.257356, 0.39839, 0.544992", \
                        "0.0596151, 0.0670188, 0.0746292, 0.0815238, 0.0957475, 0.108466, 0.134866, 0.159322, 0.213329, 0.267889, 0.404232, 0.547881", \
                        "0.0745151, 0.0832699, 0.0921846, 0.100212, 0.116557, 0.130925, 0.159964, 0.186039, 0.241477, 0.294834, 0.421872, 0.559053", \
                        "0.0903775, 0.100497, 0.110781, 0.120022, 0.138638, 0.154805, 0.187015, 0.215199, 0.273358, 0.32773, 0.449667, 0.579303", \
                        "0.105202, 0.116573, 0.128121, 0.138449, 0.159184, 0.177089, 0.212318, 0.242723, 0.304172, 0.360178, 0.482659, 0.60571", \
                        "0.119203, 0.131773, 0.144475, 0.15581, 0.178552, 0.198132, 0.236258, 0.268863, 0.333756, 0.391775, 0.516061, 0.636889", \
                        "0.132521, 0.146206, 0.159999, 0.172309, 0.196923, 0.218093, 0.259009, 0.293814, 0.362189, 0.422411, 0.549133, 0.670563");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_18x18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000825195, 0.00115039, 0.0015244875, 0.001898585, 0.00264678, 0.0035074975, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.018567175, 0.02312345, 0.032236, 0.042718925, 0.05320185, 0.0741677");
                    values ("0.0531147, 0.0585566, 0.0639152, 0.0700019, 0.0760236, 0.0879231, 0.101446, 0.114852, 0.141443, 0.171819, 0.202066, 0.262353, 0.33153, 0.400616, 0.538649, 0.697327, 0.855952, 1.17314", \
                        "0.0566532, 0.0620525, 0.0673903, 0.0734708, 0.079501, 0.0914454, 0.105045, 0.118536, 0.145296, 0.175841, 0.206228, 0.266726, 0.336071, 0.405272, 0.543454, 0.702246, 0.860929, 1.1782", \
                        "0.0620492, 0.067386, 0.0726735, 0.0787069, 0.0847009, 0.0965984, 0.110174, 0.123663, 0.150456, 0.181065, 0.211523, 0.272152, 0.341618, 0.410915, 0.54923, 0.708126, 0.866877, 1.18424", \
                        "0.0679653, 0.0732524, 0.0784974, 0.0844876, 0.0904447, 0.102284, 0.115813, 0.129271, 0.156034, 0.186644, 0.217121, 0.277809, 0.347347, 0.416706, 0.555127, 0.714098, 0.87292, 1.19034", \
                        "0.0750806, 0.0803187, 0.0855221, 0.091472, 0.0973943, 0.109173, 0.122647, 0.136062, 0.16277, 0.193348, 0.223815, 0.284518, 0.354096, 0.423502, 0.562, 0.721038, 0.879912, 1.19742", \
                        "0.0823837, 0.0875686, 0.0927338, 0.098648, 0.104539, 0.116265, 0.12969, 0.143066, 0.169712, 0.200247, 0.230689, 0.291377, 0.360966, 0.430392, 0.568946, 0.728045, 0.886956, 1.20452", \
                        "0.0971882, 0.102571, 0.107513, 0.113325, 0.119153, 0.130788, 0.144127, 0.157431, 0.183966, 0.214407, 0.244784, 0.305399, 0.374962, 0.444394, 0.582994, 0.742158, 0.901139, 1.21879", \
                        "0.112091, 0.11828, 0.124113, 0.130463, 0.136436, 0.147846, 0.161091, 0.174324, 0.200744, 0.231085, 0.261385, 0.321894, 0.39139, 0.46079, 0.599379, 0.758574, 0.917582, 1.23532", \
                        "0.125488, 0.132379, 0.138864, 0.145918, 0.152603, 0.165098, 0.178273, 0.191425, 0.217741, 0.247988, 0.278214, 0.338618, 0.408034, 0.477384, 0.615926, 0.775116, 0.93415, 1.2519", \
                        "0.149214, 0.157351, 0.165011, 0.173327, 0.1812, 0.195871, 0.211364, 0.225718, 0.252122, 0.282196, 0.312286, 0.37248, 0.441726, 0.510958, 0.649358, 0.808461, 0.967464, 1.28525", \
                        "0.173195, 0.182582, 0.191414, 0.201005, 0.210081, 0.226983, 0.244788, 0.261252, 0.291184, 0.322034, 0.351967, 0.411935, 0.480992, 0.550085, 0.68829, 0.847269, 1.0062, 1.32393", \
                        "0.194812, 0.205295, 0.215163, 0.225882, 0.236026, 0.254918, 0.274807, 0.293182, 0.32652, 0.360806, 0.391954, 0.451678, 0.520546, 0.589499, 0.727509, 0.886336, 1.04518, 1.36281", \
                        "0.214784, 0.226237, 0.237031, 0.248764, 0.259875, 0.280564, 0.302359, 0.322478, 0.358959, 0.39641, 0.4304, 0.491623, 0.560312, 0.629121, 0.766926, 0.925599, 1.08433, 1.40184", \
                        "0.233543, 0.24587, 0.257502, 0.270152, 0.282139, 0.304479, 0.328022, 0.34976, 0.389158, 0.429565, 0.466184, 0.531542, 0.600233, 0.668902, 0.8065, 0.965009, 1.12363, 1.44099", \
                        "0.273563, 0.287608, 0.300899, 0.315386, 0.32914, 0.354824, 0.38194, 0.407005, 0.452448, 0.49903, 0.54119, 0.616204, 0.691991, 0.761053, 0.898172, 1.05629, 1.21463, 1.53162", \
                        "0.31054, 0.326006, 0.340681, 0.35671, 0.37195, 0.400488, 0.430683, 0.458638, 0.509392, 0.561453, 0.608554, 0.692273, 0.776655, 0.852318, 0.990317, 1.14804, 1.30608, 1.62267", \
                        "0.345486, 0.362178, 0.378029, 0.395382, 0.411917, 0.442926, 0.475823, 0.506334, 0.561828, 0.618817, 0.670415, 0.7621, 0.854381, 0.93699, 1.0828, 1.24014, 1.39788, 1.71403", \
                        "0.378968, 0.396735, 0.413634, 0.432152, 0.449826, 0.483029, 0.518315, 0.551116, 0.610886, 0.672365, 0.728078, 0.827103, 0.926741, 1.01583, 1.17279, 1.33252, 1.48995, 1.80565");
                }
                rise_transition ("delay_template_18x18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000825195, 0.00115039, 0.0015244875, 0.001898585, 0.00264678, 0.0035074975, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.018567175, 0.02312345, 0.032236, 0.042718925, 0.05320185, 0.0741677");
                    values ("0.0463247, 0.053211, 0.0600744, 0.067957, 0.0758115, 0.0914923, 0.109516, 0.127481, 0.163406, 0.204688, 0.245899, 0.328316, 0.423089, 0.517746, 0.707231, 0.924998, 1.14262, 1.5783", \
                        "0.046286, 0.0531845, 0.0600546, 0.0679446, 0.075809, 0.0915, 0.109523, 0.127504, 0.163408, 0.20468, 0.245926, 0.32828, 0.423047, 0.517718, 0.707208, 0.925021, 1.1428, 1.57836", \
                        "0.0461903, 0.0531197, 0.0600158, 0.067905, 0.0757918, 0.0914912, 0.109511, 0.127484, 0.163424, 0.204677, 0.24592, 0.328329, 0.423086, 0.51771, 0.707214, 0.924977, 1.14279, 1.57831", \
                        "0.0459567, 0.0529658, 0.0599089, 0.0678373, 0.0757486, 0.0914707, 0.109513, 0.12749, 0.163408, 0.204686, 0.245927, 0.328311, 0.423034, 0.517833, 0.707226, 0.925051, 1.14273, 1.57832", \
                        "0.0465703, 0.0531278, 0.0597797, 0.0675952, 0.0755975, 0.0914069, 0.109488, 0.127491, 0.163413, 0.20469, 0.245932, 0.328314, 0.42309, 0.517788, 0.707208, 0.925049, 1.14277, 1.57829", \
                        "0.0482293, 0.0544864, 0.0608411, 0.0682707, 0.0758139, 0.0911949, 0.109413, 0.127443, 0.1634, 0.204648, 0.245904, 0.328281, 0.423067, 0.517817, 0.70721, 0.925052, 1.14276, 1.57825", \
                        "0.0532217, 0.0589086, 0.0647461, 0.0715917, 0.078617, 0.0929974, 0.11001, 0.127439, 0.163361, 0.20468, 0.24591, 0.328337, 0.423052, 0.517735, 0.707225, 0.925067, 1.1427, 1.57818", \
                        "0.0607941, 0.0658667, 0.0711606, 0.0774547, 0.0839186, 0.0973033, 0.113284, 0.129764, 0.163871, 0.204571, 0.245909, 0.328276, 0.423046, 0.517813, 0.707207, 0.925052, 1.14277, 1.57815", \
                        "0.0665189, 0.0732828, 0.0789255, 0.0847223, 0.090681, 0.103196, 0.118259, 0.133881, 0.166466, 0.205554, 0.245869, 0.328275, 0.423078, 0.517833, 0.707166, 0.924979, 1.14269, 1.57812", \
                        "0.0768955, 0.0843401, 0.0912806, 0.0987479, 0.105882, 0.118016, 0.131522, 0.145627, 0.175506, 0.211798, 0.249736, 0.328702, 0.423049, 0.517747, 0.707077, 0.924849, 1.14261, 1.57806", \
                        "0.0883382, 0.0965684, 0.104216, 0.112418, 0.120169, 0.134571, 0.149838, 0.162802, 0.190132, 0.223717, 0.259062, 0.333806, 0.424146, 0.517707, 0.707092, 0.924853, 1.1426, 1.57805", \
                        "0.0988586, 0.107936, 0.116287, 0.125262, 0.133659, 0.149232, 0.165587, 0.180746, 0.207597, 0.238876, 0.272126, 0.342884, 0.429386, 0.519569, 0.707079, 0.924854, 1.1426, 1.57806", \
                        "0.108696, 0.118539, 0.127617, 0.137281, 0.146361, 0.16309, 0.180545, 0.196646, 0.226138, 0.256216, 0.287618, 0.354852, 0.437859, 0.524965, 0.707501, 0.924851, 1.14261, 1.57806", \
                        "0.117726, 0.128395, 0.138214, 0.148643, 0.158358, 0.176166, 0.194764, 0.211783, 0.242893, 0.274914, 0.30491, 0.369023, 0.448724, 0.532987, 0.710586, 0.924842, 1.1426, 1.57806", \
                        "0.136639, 0.148947, 0.160238, 0.17221, 0.18342, 0.203841, 0.224941, 0.244191, 0.278945, 0.314679, 0.347449, 0.407624, 0.480787, 0.558968, 0.726168, 0.930344, 1.1429, 1.57805", \
                        "0.153436, 0.167159, 0.179815, 0.19325, 0.205783, 0.228607, 0.25219, 0.273567, 0.31193, 0.350992, 0.386496, 0.450829, 0.519509, 0.592619, 0.750443, 0.945466, 1.15011, 1.57805", \
                        "0.16881, 0.183784, 0.197595, 0.212378, 0.226069, 0.251179, 0.277058, 0.300502, 0.342357, 0.384738, 0.422967, 0.491631, 0.562117, 0.631439, 0.781033, 0.96763, 1.16494, 1.58058", \
                        "0.183188, 0.199286, 0.214132, 0.23003, 0.244853, 0.272013, 0.300026, 0.325442, 0.370674, 0.416266, 0.457253, 0.530279, 0.604988, 0.67355, 0.816356, 0.995231, 1.18568, 1.58965");
                }
                cell_fall ("delay_template_18x18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000825195, 0.00115039, 0.0015244875, 0.001898585, 0.00264678, 0.0035074975, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.018567175, 0.02312345, 0.032236, 0.042718925, 0.05320185, 0.0741677");
                    values ("0.0116941, 0.0129079, 0.0140784, 0.0153886, 0.0166717, 0.0191889, 0.0220405, 0.0248658, 0.0304743, 0.0368905, 0.0432888, 0.0560589, 0.0707297, 0.0853901, 0.114699, 0.148406, 0.182107, 0.2495", \
                        "0.0159522, 0.017463, 0.0188131, 0.0201718, 0.0214729, 0.0240268, 0.0269128, 0.0297645, 0.0354101, 0.041857, 0.0482764, 0.0610736, 0.0757627, 0.0904352, 0.119758, 0.153473, 0.18718, 0.25458", \
                        "0.0190731, 0.0210726, 0.0228624, 0.0247267, 0.026431, 0.0294861, 0.0325605, 0.0354186, 0.0410805, 0.0475407, 0.0539709, 0.0667854, 0.0814877, 0.096169, 0.125502, 0.159226, 0.192937, 0.260343", \
                        "0.0212513, 0.0236608, 0.0258197, 0.0280701, 0.0301271, 0.0338113, 0.0375412, 0.0408877, 0.0467858, 0.053246, 0.0596787, 0.0724975, 0.0872053, 0.101891, 0.131231, 0.164959, 0.198672, 0.266082", \
                        "0.0230842, 0.0259057, 0.0284365, 0.0310761, 0.0334902, 0.0378127, 0.042184, 0.0460991, 0.0529913, 0.059862, 0.0662865, 0.0791005, 0.0938061, 0.108493, 0.137834, 0.171563, 0.205278, 0.272689", \
                        "0.0244411, 0.0276299, 0.0304924, 0.0334805, 0.0362142, 0.0411102, 0.0460595, 0.0504881, 0.058271, 0.0660289, 0.0729259, 0.0857279, 0.100426, 0.115107, 0.144445, 0.178173, 0.211887, 0.279298", \
                        "0.0262234, 0.0300581, 0.0335035, 0.0371039, 0.0404003, 0.046309, 0.0522825, 0.0576241, 0.0669952, 0.076308, 0.0845625, 0.0989706, 0.113722, 0.128383, 0.157697, 0.191412, 0.225121, 0.292523", \
                        "0.027274, 0.0317543, 0.0357843, 0.039997, 0.0438571, 0.0507806, 0.0577845, 0.0640481, 0.0750281, 0.0859217, 0.0955577, 0.112332, 0.128921, 0.143761, 0.173029, 0.206713, 0.240405, 0.307788", \
                        "0.0276077, 0.0326683, 0.0372191, 0.0419792, 0.0463416, 0.0541704, 0.0620948, 0.069183, 0.0816077, 0.0939249, 0.104807, 0.123718, 0.142377, 0.158853, 0.188418, 0.22206, 0.255724, 0.323079", \
                        "0.0268519, 0.032938, 0.0384115, 0.0441361, 0.0493851, 0.0588096, 0.0683535, 0.0768955, 0.0918713, 0.106712, 0.119809, 0.142523, 0.164871, 0.18455, 0.21869, 0.252888, 0.286476, 0.353738", \
                        "0.0244181, 0.0315366, 0.0379408, 0.0446383, 0.0507812, 0.0618086, 0.0729815, 0.0829823, 0.100524, 0.117907, 0.133243, 0.15981, 0.185903, 0.208835, 0.248524, 0.287567, 0.322094, 0.389209", \
                        "0.0208661, 0.028909, 0.0361454, 0.0437164, 0.0506571, 0.0631228, 0.0757519, 0.08706, 0.106896, 0.126557, 0.1439, 0.173931, 0.203397, 0.229262, 0.273952, 0.317828, 0.356433, 0.424811", \
                        "0.016516, 0.0254013, 0.0333975, 0.0417641, 0.0494367, 0.0632172, 0.0771828, 0.0896875, 0.111625, 0.13337, 0.152553, 0.185761, 0.218325, 0.246888, 0.296182, 0.344506, 0.386968, 0.460507", \
                        "0.0115557, 0.0212176, 0.0299156, 0.039021, 0.0473751, 0.0623772, 0.0775825, 0.0911985, 0.11509, 0.138773, 0.159665, 0.19583, 0.231281, 0.262358, 0.315949, 0.368423, 0.414482, 0.494151", \
                        "-0.0015598, 0.0097016, 0.0198569, 0.0304938, 0.040258, 0.0578041, 0.075599, 0.091539, 0.119511, 0.147245, 0.171714, 0.214067, 0.255564, 0.29192, 0.354533, 0.415729, 0.46935, 0.561894", \
                        "-0.0163138, -0.0036683, 0.0077604, 0.0197486, 0.0307607, 0.0505709, 0.0706715, 0.0886861, 0.120312, 0.151676, 0.17935, 0.22725, 0.274178, 0.315276, 0.386007, 0.455061, 0.515496, 0.619639", \
                        "-0.032219, -0.018349, -0.005777, 0.007422, 0.019567, 0.041426, 0.063627, 0.083536, 0.118498, 0.15318, 0.183789, 0.236774, 0.288681, 0.334132, 0.412323, 0.488603, 0.555306, 0.670124", \
                        "-0.04897, -0.033991, -0.020394, -0.006087, 0.007086, 0.030829, 0.054968, 0.076622, 0.114675, 0.152437, 0.18577, 0.243482, 0.300021, 0.349525, 0.434663, 0.51768, 0.59023, 0.715006");
                }
                fall_transition ("delay_template_18x18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.070468175, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.000825195, 0.00115039, 0.0015244875, 0.001898585, 0.00264678, 0.0035074975, 0.004368215, 0.00608965, 0.0080699625, 0.010050275, 0.0140109, 0.018567175, 0.02312345, 0.032236, 0.042718925, 0.05320185, 0.0741677");
                    values ("0.00828502, 0.00991146, 0.0115007, 0.013272, 0.014994, 0.018344, 0.0221086, 0.0258218, 0.0331718, 0.0415764, 0.049962, 0.0667088, 0.0859681, 0.105221, 0.143743, 0.188032, 0.232336, 0.320915", \
                        "0.0102719, 0.0114178, 0.0126677, 0.0141421, 0.015635, 0.0186634, 0.0222067, 0.025821, 0.0331718, 0.0415764, 0.0499617, 0.0667099, 0.085963, 0.105222, 0.143742, 0.188039, 0.232335, 0.320917", \
                        "0.0145777, 0.0155011, 0.0163489, 0.0173145, 0.0184508, 0.0209336, 0.0239744, 0.0271431, 0.0337642, 0.0417206, 0.0499613, 0.0667161, 0.0859767, 0.105217, 0.143743, 0.188037, 0.232309, 0.320961", \
                        "0.0181386, 0.019128, 0.0201226, 0.0212538, 0.0223617, 0.024391, 0.0269479, 0.0297231, 0.0356838, 0.043014, 0.0506862, 0.0667614, 0.0859662, 0.10522, 0.143733, 0.188041, 0.232335, 0.32094", \
                        "0.0218729, 0.0229485, 0.024026, 0.0252495, 0.0264508, 0.0287663, 0.0312923, 0.0336364, 0.0389013, 0.0455621, 0.0526726, 0.0677937, 0.0861572, 0.105218, 0.143745, 0.18804, 0.232317, 0.320959", \
                        "0.0253329, 0.0264936, 0.0276533, 0.0289699, 0.0302592, 0.0327485, 0.0354628, 0.0380375, 0.0428478, 0.0488998, 0.0554767, 0.0697101, 0.0872161, 0.105557, 0.143739, 0.18804, 0.232333, 0.320948", \
                        "0.0316796, 0.0330044, 0.0343223, 0.035812, 0.0372729, 0.0400816, 0.0431456, 0.0460507, 0.0514596, 0.0571301, 0.0627679, 0.0753696, 0.0913386, 0.108342, 0.144398, 0.188038, 0.232323, 0.320924", \
                        "0.0383301, 0.0398283, 0.0413161, 0.0429988, 0.0446359, 0.0477911, 0.0512228, 0.0544721, 0.0605126, 0.0668814, 0.072759, 0.0839612, 0.0983106, 0.113931, 0.14765, 0.189087, 0.232346, 0.320952", \
                        "0.0444865, 0.0461461, 0.0477884, 0.0496466, 0.0514575, 0.0549296, 0.0587034, 0.0622715, 0.068889, 0.0758512, 0.0822798, 0.0939526, 0.106937, 0.121286, 0.152882, 0.192275, 0.233783, 0.32094", \
                        "0.0557851, 0.0577164, 0.0596429, 0.0618162, 0.0639454, 0.0680001, 0.072401, 0.0765439, 0.084222, 0.0922517, 0.0996492, 0.113059, 0.126849, 0.139537, 0.167295, 0.203002, 0.241383, 0.32322", \
                        "0.0676694, 0.0698661, 0.0720732, 0.0745662, 0.0770105, 0.0816709, 0.0867205, 0.0914661, 0.100231, 0.109378, 0.117773, 0.132935, 0.148482, 0.162609, 0.188329, 0.220295, 0.255374, 0.331775", \
                        "0.0787207, 0.08115, 0.0836107, 0.0863817, 0.0891013, 0.0943108, 0.0999507, 0.105253, 0.115008, 0.125164, 0.134472, 0.151239, 0.168366, 0.183896, 0.21166, 0.241136, 0.273281, 0.344624", \
                        "0.0891718, 0.0918126, 0.0944723, 0.0975263, 0.100483, 0.106208, 0.112373, 0.118183, 0.128866, 0.139971, 0.150124, 0.168366, 0.18697, 0.203808, 0.233823, 0.264318, 0.293989, 0.360675", \
                        "0.0991329, 0.10198, 0.104854, 0.108128, 0.11132, 0.117489, 0.124179, 0.130452, 0.142012, 0.154004, 0.164953, 0.184572, 0.204559, 0.222596, 0.25473, 0.287322, 0.316758, 0.379275", \
                        "0.120777, 0.124028, 0.12731, 0.131076, 0.13478, 0.141884, 0.14962, 0.156882, 0.170254, 0.184093, 0.196723, 0.21932, 0.242255, 0.262824, 0.299388, 0.336299, 0.369477, 0.429036", \
                        "0.141021, 0.14461, 0.148269, 0.152468, 0.156612, 0.164607, 0.173271, 0.181401, 0.196384, 0.211923, 0.226073, 0.251352, 0.276912, 0.299845, 0.340409, 0.381211, 0.417827, 0.482746", \
                        "0.160235, 0.164147, 0.168132, 0.172749, 0.177277, 0.186039, 0.195584, 0.204508, 0.221002, 0.238098, 0.253616, 0.281353, 0.309342, 0.334426, 0.378741, 0.42317, 0.462942, 0.533239", \
                        "0.178629, 0.182823, 0.187128, 0.192125, 0.197026, 0.206556, 0.216852, 0.226581, 0.244458, 0.262953, 0.279801, 0.309832, 0.340129, 0.367228, 0.41499, 0.462796, 0.505521, 0.580883");
                }
            }
        }
    }
}

/*
 * Generated file, do not edit: written by approxeffort liberty under make, copied here by make reports.
 * Command: approxeffort liberty sky130_fd_sc_hd__inv_1
 * Corner tt, factor point x = (0, 0, 0, 0): nominal delvto and mulu0, 25 C, 1.8 V.
 * Tables: nominal sweep, 5 ngspice decks, run digest 04c2f378d32f1d0e71db2357e552a610d4ec38f03f2e7657483f6032daf9d399.
 * Simulator ngspice-45, kit models and netlist sha256 70fc1e3b241467e3e1dc87e5835469b5fba71debd2b218587012f5fd786e2b6e.
 * Header attributes and starting index points from the kit tt Liberty, with index points added where
 * the nominal sweep showed interpolation error over its share; every table value from the runs above.
 * Process surrogate (build/model): design on-cube, unseen-point gate worst 0.516 of the bound (5% or 2 ps), gate run digest 6794a4afb729a54951b7dc0f9bd64800d1d96398d3014bc74d8ee7bfb2fae31a.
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

    lu_table_template ("delay_template_18x21") {
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21");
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

    cell ("sky130_fd_sc_hd__inv_1") {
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
            capacitance : 0.00205637777778;
            rise_capacitance : 0.00205636666667;
            fall_capacitance : 0.00205638888889;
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
                cell_rise ("delay_template_18x21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.756900125, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.0007087925, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00300779, 0.00356533, 0.0050541525, 0.006542975, 0.0080317975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.096237225, 0.12458615, 0.181284");
                    values ("0.017231, 0.0190379, 0.0208136, 0.0242734, 0.0287774, 0.0331823, 0.0375147, 0.0417972, 0.0531025, 0.0642806, 0.0753915, 0.0864558, 0.115926, 0.145277, 0.203961, 0.282185, 0.360266, 0.516731, 0.725248, 0.933912, 1.35111", \
                        "0.0229622, 0.024651, 0.0263287, 0.0296598, 0.0340659, 0.038425, 0.0427416, 0.0470379, 0.0584059, 0.0696486, 0.0808359, 0.0919603, 0.121544, 0.150987, 0.209715, 0.288068, 0.366338, 0.5226, 0.731233, 0.939886, 1.35716", \
                        "0.0296042, 0.0315964, 0.033246, 0.0364774, 0.0407776, 0.0450575, 0.0493414, 0.0536018, 0.0649195, 0.0761658, 0.0873577, 0.0985065, 0.128148, 0.15766, 0.216474, 0.294875, 0.373152, 0.52946, 0.738254, 0.946893, 1.36414", \
                        "0.0349597, 0.0373289, 0.0394925, 0.0433704, 0.047715, 0.0519428, 0.0561767, 0.0604054, 0.0716464, 0.0828526, 0.0940487, 0.105198, 0.134843, 0.164396, 0.223227, 0.301669, 0.379991, 0.536513, 0.745166, 0.953863, 1.37113", \
                        "0.0453452, 0.0484803, 0.0513314, 0.056419, 0.0623187, 0.0675251, 0.0722413, 0.0764759, 0.0875968, 0.0987298, 0.109855, 0.120951, 0.150539, 0.180094, 0.23898, 0.317471, 0.395879, 0.552426, 0.761161, 0.96991, 1.38717", \
                        "0.0540985, 0.0578987, 0.0613531, 0.0674907, 0.0745928, 0.0808349, 0.0864659, 0.091638, 0.103806, 0.114865, 0.125931, 0.136997, 0.166515, 0.196038, 0.254891, 0.33348, 0.411844, 0.568384, 0.777233, 0.985992, 1.40332", \
                        "0.0629704, 0.0674411, 0.0715129, 0.0787319, 0.0870854, 0.094397, 0.100983, 0.10702, 0.121224, 0.133522, 0.144614, 0.155626, 0.185071, 0.214498, 0.273369, 0.351923, 0.430187, 0.586916, 0.79571, 1.00453, 1.42189", \
                        "0.0709926, 0.0760608, 0.0806753, 0.088879, 0.0983426, 0.106654, 0.114099, 0.12093, 0.136959, 0.150786, 0.163136, 0.174387, 0.203757, 0.233171, 0.291954, 0.370368, 0.448758, 0.605336, 0.814293, 1.02305, 1.44051", \
                        "0.0854167, 0.09149, 0.0970406, 0.106966, 0.118409, 0.128454, 0.137478, 0.145742, 0.16506, 0.181697, 0.196453, 0.209896, 0.241305, 0.270585, 0.329197, 0.40752, 0.485843, 0.642415, 0.851331, 1.06015, 1.47764", \
                        "0.100392, 0.107439, 0.11388, 0.125447, 0.138844, 0.150634, 0.16127, 0.170947, 0.193653, 0.213145, 0.230434, 0.246124, 0.28263, 0.313957, 0.372436, 0.450621, 0.528858, 0.685345, 0.894237, 1.10306, 1.52056", \
                        "0.114295, 0.122134, 0.129333, 0.142302, 0.157394, 0.17073, 0.182741, 0.193727, 0.219477, 0.241563, 0.261152, 0.278906, 0.320091, 0.355276, 0.415802, 0.493857, 0.572007, 0.728399, 0.937226, 1.14603, 1.56353", \
                        "0.127489, 0.135998, 0.143857, 0.158056, 0.174649, 0.189344, 0.202596, 0.214766, 0.243306, 0.267777, 0.289475, 0.309142, 0.354683, 0.393488, 0.459144, 0.537208, 0.615253, 0.771539, 0.980294, 1.18906, 1.60654", \
                        "0.140131, 0.149274, 0.157719, 0.172996, 0.190923, 0.20685, 0.221251, 0.234487, 0.265587, 0.292267, 0.315937, 0.337367, 0.387018, 0.429253, 0.500463, 0.580638, 0.658598, 0.814749, 1.02342, 1.23214, 1.64958", \
                        "0.154236, 0.164016, 0.173052, 0.18946, 0.20881, 0.225992, 0.241586, 0.255939, 0.289724, 0.318825, 0.344603, 0.367962, 0.42206, 0.468013, 0.545336, 0.630747, 0.70862, 0.864636, 1.07319, 1.28185, 1.69923", \
                        "0.167921, 0.178295, 0.187875, 0.205279, 0.225866, 0.244256, 0.260936, 0.276327, 0.312599, 0.343912, 0.371684, 0.396859, 0.455127, 0.504612, 0.587759, 0.679313, 0.758724, 0.914596, 1.12303, 1.33162, 1.74893", \
                        "0.194375, 0.205727, 0.21628, 0.235516, 0.25836, 0.278773, 0.297404, 0.314632, 0.35538, 0.390683, 0.422101, 0.450616, 0.516654, 0.572724, 0.666746, 0.769897, 0.85785, 1.01468, 1.22286, 1.43129, 1.84842", \
                        "0.219907, 0.23216, 0.24356, 0.264392, 0.289108, 0.311334, 0.331651, 0.350458, 0.395193, 0.434062, 0.468759, 0.500268, 0.573387, 0.635514, 0.739614, 0.85358, 0.950447, 1.11493, 1.32287, 1.53112, 1.94804", \
                        "0.244784, 0.257839, 0.269998, 0.292174, 0.318629, 0.342467, 0.364286, 0.384518, 0.432781, 0.474875, 0.512535, 0.546813, 0.626452, 0.694198, 0.807734, 0.93186, 1.03716, 1.21453, 1.42302, 1.63109, 2.04778");
                }
                rise_transition ("delay_template_18x21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.756900125, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.0007087925, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00300779, 0.00356533, 0.0050541525, 0.006542975, 0.0080317975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.096237225, 0.12458615, 0.181284");
                    values ("0.011289, 0.0134878, 0.0156816, 0.0200706, 0.0259278, 0.031778, 0.0376291, 0.0434887, 0.0591208, 0.0747414, 0.0903532, 0.105971, 0.147713, 0.189387, 0.272823, 0.384137, 0.495624, 0.718473, 1.01594, 1.31316, 1.90751", \
                        "0.0116162, 0.0135564, 0.0156853, 0.0200697, 0.0259275, 0.0317844, 0.0376324, 0.0434914, 0.0591122, 0.0747479, 0.0903768, 0.105997, 0.147706, 0.189397, 0.272789, 0.384148, 0.495629, 0.718524, 1.01603, 1.31313, 1.90766", \
                        "0.014328, 0.0158817, 0.0175606, 0.021181, 0.026379, 0.0318335, 0.0376249, 0.04348, 0.0591143, 0.0747486, 0.0903771, 0.106011, 0.147687, 0.189438, 0.272888, 0.384147, 0.495709, 0.71848, 1.01587, 1.31303, 1.90757", \
                        "0.0179094, 0.0191711, 0.0205347, 0.0236292, 0.0282616, 0.0332451, 0.0384905, 0.0438979, 0.0591239, 0.0747468, 0.0903422, 0.105983, 0.147741, 0.189417, 0.272848, 0.384152, 0.495716, 0.718345, 1.01598, 1.31313, 1.90754", \
                        "0.0235447, 0.0256565, 0.0276124, 0.0311773, 0.0349427, 0.0389547, 0.0433454, 0.0480148, 0.0614058, 0.0757024, 0.0906002, 0.105996, 0.147685, 0.189449, 0.272828, 0.384262, 0.495524, 0.718338, 1.01594, 1.313, 1.90772", \
                        "0.0287352, 0.0311911, 0.0334289, 0.0375033, 0.0423008, 0.0465976, 0.0502957, 0.0543041, 0.0662249, 0.0792486, 0.0930918, 0.107497, 0.147678, 0.189441, 0.272836, 0.384236, 0.495718, 0.718538, 1.01597, 1.3131, 1.90767", \
                        "0.0341715, 0.0370291, 0.0396121, 0.0442516, 0.0496488, 0.0545223, 0.0589847, 0.0630971, 0.0735376, 0.0853076, 0.0980115, 0.111408, 0.14946, 0.189601, 0.272867, 0.384254, 0.495612, 0.718512, 1.01603, 1.31319, 1.90771", \
                        "0.0391261, 0.0423691, 0.0452889, 0.0504738, 0.0565104, 0.0618392, 0.0667616, 0.0713007, 0.0820702, 0.0927684, 0.104477, 0.116974, 0.15293, 0.191391, 0.272898, 0.384278, 0.495518, 0.71839, 1.01596, 1.31315, 1.90759", \
                        "0.0479301, 0.0519047, 0.0554808, 0.0617652, 0.0689972, 0.0753289, 0.0810315, 0.0862832, 0.0989064, 0.110102, 0.120293, 0.131225, 0.163468, 0.198841, 0.275284, 0.38414, 0.495458, 0.718145, 1.01547, 1.3128, 1.90746", \
                        "0.0567979, 0.0614996, 0.0657477, 0.0732377, 0.0818043, 0.0892306, 0.0958588, 0.101977, 0.116338, 0.128902, 0.140373, 0.150878, 0.179705, 0.21192, 0.283078, 0.386502, 0.495475, 0.718152, 1.01546, 1.3128, 1.90746", \
                        "0.0647553, 0.0701264, 0.0749823, 0.0835582, 0.0933517, 0.101813, 0.109374, 0.116275, 0.132403, 0.146319, 0.158926, 0.170526, 0.198654, 0.228194, 0.294615, 0.392964, 0.497848, 0.718136, 1.01547, 1.31279, 1.90745", \
                        "0.0721386, 0.0780336, 0.0834161, 0.0929852, 0.103911, 0.113387, 0.121849, 0.12951, 0.147346, 0.162622, 0.17632, 0.188903, 0.218941, 0.246633, 0.308906, 0.40248, 0.503451, 0.718294, 1.01546, 1.3128, 1.90745", \
                        "0.0790734, 0.0854477, 0.0912949, 0.101717, 0.113744, 0.124147, 0.133446, 0.141858, 0.161305, 0.177948, 0.192728, 0.206264, 0.23835, 0.266678, 0.325119, 0.414396, 0.511714, 0.720618, 1.01546, 1.3128, 1.90746", \
                        "0.0866858, 0.0935577, 0.0998725, 0.111194, 0.124322, 0.13571, 0.145883, 0.155154, 0.17653, 0.194669, 0.210738, 0.225306, 0.259665, 0.289844, 0.345955, 0.430514, 0.523803, 0.72623, 1.01548, 1.31279, 1.90746", \
                        "0.0939841, 0.101281, 0.108016, 0.120151, 0.134238, 0.146643, 0.157663, 0.167708, 0.190857, 0.210471, 0.227738, 0.243461, 0.280057, 0.311953, 0.368315, 0.448656, 0.538191, 0.734379, 1.01717, 1.31279, 1.90745", \
                        "0.107904, 0.115887, 0.123334, 0.136851, 0.152747, 0.166781, 0.179348, 0.190828, 0.21734, 0.23981, 0.259503, 0.277299, 0.318367, 0.353729, 0.414867, 0.489657, 0.572313, 0.756931, 1.02741, 1.31404, 1.90746", \
                        "0.121223, 0.129782, 0.137797, 0.152476, 0.169891, 0.185343, 0.199218, 0.211995, 0.241662, 0.266757, 0.288781, 0.30854, 0.354051, 0.392755, 0.459024, 0.53502, 0.611925, 0.785928, 1.04494, 1.32216, 1.90746", \
                        "0.134095, 0.143166, 0.151676, 0.167315, 0.185984, 0.202711, 0.21781, 0.231756, 0.264226, 0.291812, 0.315995, 0.337703, 0.387522, 0.429599, 0.500914, 0.58168, 0.655559, 0.819959, 1.06815, 1.33647, 1.90822");
                }
                cell_fall ("delay_template_18x21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.756900125, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.0007087925, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00300779, 0.00356533, 0.0050541525, 0.006542975, 0.0080317975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.096237225, 0.12458615, 0.181284");
                    values ("0.010267, 0.0110631, 0.0118385, 0.0133384, 0.0152773, 0.0171654, 0.0190306, 0.0208702, 0.0257488, 0.0305844, 0.0353941, 0.0402101, 0.0530213, 0.0658033, 0.0913717, 0.125467, 0.159611, 0.227815, 0.318834, 0.409924, 0.591959", \
                        "0.0138729, 0.0150021, 0.016033, 0.0178724, 0.0199625, 0.0218716, 0.0237512, 0.0256121, 0.030531, 0.0353951, 0.0402387, 0.0450617, 0.0579018, 0.0707025, 0.0962873, 0.130408, 0.164509, 0.23271, 0.323779, 0.414826, 0.596911", \
                        "0.0163397, 0.017826, 0.0191805, 0.0216073, 0.0244193, 0.0268975, 0.0291328, 0.0311877, 0.0361406, 0.0410168, 0.0458669, 0.0507006, 0.0635525, 0.0763765, 0.101984, 0.136125, 0.170252, 0.238463, 0.329554, 0.420544, 0.602638", \
                        "0.0180325, 0.0198087, 0.0214345, 0.0243472, 0.0277295, 0.030704, 0.033393, 0.0358594, 0.0416684, 0.0467012, 0.0515569, 0.0563829, 0.0692416, 0.0820657, 0.107671, 0.141834, 0.175964, 0.244197, 0.335282, 0.426302, 0.608378", \
                        "0.0203765, 0.0227218, 0.0248726, 0.0287091, 0.0331637, 0.0370903, 0.0406397, 0.0438938, 0.0515468, 0.05816, 0.0640622, 0.0694554, 0.0824565, 0.0952632, 0.120863, 0.155016, 0.189152, 0.257321, 0.348467, 0.439527, 0.62157", \
                        "0.02149, 0.0243131, 0.0268974, 0.0315145, 0.0368745, 0.0415911, 0.045859, 0.0497639, 0.058962, 0.0668972, 0.0739778, 0.0804115, 0.0954765, 0.108563, 0.134127, 0.168256, 0.202377, 0.270583, 0.361588, 0.45272, 0.634773", \
                        "0.0218708, 0.0251757, 0.0282031, 0.0336058, 0.039888, 0.0453963, 0.0503983, 0.054963, 0.0657182, 0.0749848, 0.083234, 0.0907571, 0.108276, 0.123329, 0.149488, 0.183569, 0.217647, 0.285842, 0.376926, 0.467937, 0.650001", \
                        "0.0215926, 0.0253392, 0.0287559, 0.0348711, 0.0419778, 0.0482162, 0.0538432, 0.0590086, 0.0711531, 0.0816245, 0.0909576, 0.0994205, 0.119166, 0.1361, 0.164826, 0.198959, 0.232985, 0.301155, 0.392199, 0.483195, 0.665179", \
                        "0.0197855, 0.0242942, 0.0284151, 0.0357714, 0.04432, 0.0518475, 0.0586282, 0.0648515, 0.0794554, 0.0920507, 0.103263, 0.113432, 0.137122, 0.157378, 0.191677, 0.229706, 0.263749, 0.331767, 0.422693, 0.513669, 0.695675", \
                        "0.0163031, 0.0215892, 0.0264072, 0.0350219, 0.0450356, 0.0538568, 0.0617903, 0.0690729, 0.0862012, 0.100906, 0.114001, 0.125938, 0.153578, 0.177211, 0.217134, 0.261288, 0.299092, 0.367272, 0.458071, 0.548978, 0.730908", \
                        "0.0118529, 0.0178317, 0.0232597, 0.032995, 0.0443339, 0.0542974, 0.0632577, 0.0715256, 0.0908294, 0.107481, 0.122302, 0.135731, 0.166989, 0.193643, 0.238638, 0.288311, 0.330762, 0.40293, 0.493562, 0.58437, 0.766205", \
                        "0.0067312, 0.0133099, 0.0193281, 0.0300725, 0.0425738, 0.0535686, 0.0634941, 0.072601, 0.0940342, 0.112409, 0.128809, 0.14366, 0.178184, 0.207633, 0.2573, 0.312036, 0.358746, 0.437811, 0.52916, 0.619851, 0.801558", \
                        "0.0011019, 0.0082602, 0.0147777, 0.0264654, 0.0400458, 0.0520317, 0.0628213, 0.0727385, 0.0960197, 0.1161, 0.133921, 0.150123, 0.187696, 0.219728, 0.273715, 0.333176, 0.383878, 0.469557, 0.564861, 0.655417, 0.836972", \
                        "-0.0058519, 0.0018689, 0.0089513, 0.0216354, 0.0363657, 0.04939, 0.0611459, 0.0718896, 0.0972277, 0.119049, 0.138456, 0.156079, 0.196967, 0.231816, 0.290482, 0.355035, 0.410041, 0.502881, 0.605554, 0.696508, 0.877862", \
                        "-0.0132258, -0.0049558, 0.0026253, 0.0162223, 0.0320503, 0.0460212, 0.0586688, 0.0702461, 0.0974722, 0.120966, 0.141854, 0.160788, 0.204767, 0.242254, 0.305332, 0.374708, 0.433768, 0.533347, 0.643336, 0.737698, 0.918824", \
                        "-0.0289359, -0.0196429, -0.0111498, 0.0041167, 0.0219153, 0.0376589, 0.0519149, 0.0649735, 0.0957021, 0.122198, 0.14579, 0.167207, 0.216933, 0.259301, 0.330582, 0.408869, 0.475451, 0.587545, 0.711121, 0.816701, 1.00097", \
                        "-0.045566, -0.035394, -0.026071, -0.009313, 0.010273, 0.027612, 0.043287, 0.057665, 0.091572, 0.120864, 0.146913, 0.170594, 0.225575, 0.272408, 0.35119, 0.43768, 0.511187, 0.634777, 0.77083, 0.886933, 1.08339", \
                        "-0.062878, -0.051893, -0.041817, -0.02371, -0.002504, 0.016245, 0.033262, 0.048884, 0.085721, 0.117531, 0.145884, 0.17164, 0.231475, 0.282477, 0.368258, 0.462372, 0.542317, 0.676648, 0.824336, 0.950223, 1.16294");
                }
                fall_transition ("delay_template_18x21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.756900125, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.0007087925, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00300779, 0.00356533, 0.0050541525, 0.006542975, 0.0080317975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.096237225, 0.12458615, 0.181284");
                    values ("0.00448785, 0.00534994, 0.00623172, 0.00799575, 0.0103505, 0.0127089, 0.0150639, 0.0174213, 0.0237118, 0.029998, 0.0362968, 0.0425812, 0.0593783, 0.076184, 0.109772, 0.154643, 0.199474, 0.289206, 0.408965, 0.528851, 0.768225", \
                        "0.00687744, 0.00763486, 0.00825619, 0.00949483, 0.0113573, 0.0133642, 0.0154719, 0.017646, 0.0237129, 0.0300015, 0.0362898, 0.0425783, 0.0593816, 0.0761779, 0.10978, 0.154627, 0.199503, 0.28918, 0.409012, 0.528735, 0.768284", \
                        "0.00930045, 0.0102447, 0.0111186, 0.0127039, 0.01459, 0.0161932, 0.0179097, 0.0197429, 0.0250202, 0.0306714, 0.0365624, 0.0426371, 0.0593853, 0.0761822, 0.109766, 0.154631, 0.199468, 0.289197, 0.409016, 0.528782, 0.768234", \
                        "0.0115176, 0.0126265, 0.0136424, 0.0154747, 0.0176459, 0.0195994, 0.0213965, 0.0230123, 0.0275939, 0.0326748, 0.03808, 0.0437254, 0.0595612, 0.0761843, 0.109779, 0.154618, 0.199473, 0.289199, 0.408972, 0.528841, 0.768219", \
                        "0.0160691, 0.0175086, 0.0188119, 0.0211528, 0.0238921, 0.0263391, 0.028571, 0.0306386, 0.0356286, 0.0400097, 0.044429, 0.0491892, 0.0630492, 0.0780167, 0.109939, 0.154636, 0.199469, 0.289196, 0.409005, 0.528846, 0.768262", \
                        "0.0200961, 0.021835, 0.0233982, 0.026193, 0.0294304, 0.0322911, 0.0349016, 0.0373111, 0.0430638, 0.0481609, 0.0527939, 0.0570582, 0.0691953, 0.0827319, 0.112303, 0.154913, 0.199476, 0.289233, 0.408968, 0.528736, 0.768262", \
                        "0.0243417, 0.0263732, 0.0282132, 0.0314704, 0.0352228, 0.038528, 0.0415247, 0.0442807, 0.0508383, 0.056616, 0.0618594, 0.0666757, 0.0782766, 0.0903256, 0.117495, 0.157483, 0.20009, 0.289204, 0.408938, 0.528839, 0.768273", \
                        "0.0282733, 0.0305868, 0.0326552, 0.0363386, 0.0405799, 0.0442814, 0.0476413, 0.050711, 0.0580097, 0.0644273, 0.0701731, 0.0754987, 0.0881793, 0.0995002, 0.124431, 0.162074, 0.202693, 0.289251, 0.408953, 0.528842, 0.768427", \
                        "0.0355543, 0.0383428, 0.0408521, 0.0452658, 0.0503488, 0.0548006, 0.0587825, 0.0624636, 0.0710933, 0.0785928, 0.0853695, 0.0915875, 0.106276, 0.119108, 0.141999, 0.175373, 0.212449, 0.293128, 0.408975, 0.528672, 0.768154", \
                        "0.0432896, 0.0465382, 0.0494674, 0.0546569, 0.0605903, 0.0657947, 0.0704634, 0.0746967, 0.0847559, 0.093415, 0.101151, 0.1083, 0.125048, 0.139597, 0.164973, 0.195256, 0.228659, 0.303438, 0.412834, 0.528893, 0.768149", \
                        "0.0505496, 0.054206, 0.0575329, 0.0633933, 0.0700917, 0.0759641, 0.0811916, 0.0860347, 0.0972572, 0.106985, 0.11571, 0.123612, 0.1423, 0.158487, 0.1864, 0.218212, 0.248603, 0.317874, 0.421488, 0.53267, 0.768147", \
                        "0.0574611, 0.061491, 0.0651569, 0.0716256, 0.0790431, 0.085533, 0.0913328, 0.0966364, 0.109075, 0.119715, 0.129299, 0.138007, 0.158408, 0.176037, 0.206356, 0.240809, 0.271076, 0.335371, 0.433619, 0.540293, 0.768765", \
                        "0.0640873, 0.0684873, 0.0724672, 0.0794891, 0.0875609, 0.094572, 0.100947, 0.106718, 0.120169, 0.131842, 0.142143, 0.151593, 0.173611, 0.192617, 0.225213, 0.2621, 0.294348, 0.355363, 0.448462, 0.550907, 0.772462", \
                        "0.0715028, 0.0762326, 0.0805633, 0.0881592, 0.0969742, 0.104612, 0.111452, 0.117779, 0.132455, 0.145046, 0.156291, 0.166474, 0.19027, 0.210745, 0.245831, 0.285382, 0.319859, 0.380602, 0.468219, 0.56613, 0.780169", \
                        "0.0786687, 0.0837478, 0.0883484, 0.0965619, 0.106003, 0.11425, 0.121617, 0.128378, 0.144182, 0.157665, 0.169738, 0.180671, 0.206119, 0.22806, 0.265491, 0.307513, 0.344111, 0.407556, 0.490427, 0.58397, 0.790846", \
                        "0.0924808, 0.0981779, 0.10335, 0.112574, 0.123211, 0.132485, 0.140858, 0.148504, 0.166311, 0.18153, 0.195146, 0.207455, 0.236084, 0.260669, 0.302454, 0.349158, 0.389666, 0.459581, 0.54028, 0.6258, 0.819317", \
                        "0.105758, 0.111952, 0.117626, 0.127765, 0.139504, 0.149822, 0.158996, 0.167429, 0.187117, 0.203995, 0.218973, 0.232568, 0.264097, 0.291144, 0.336974, 0.388049, 0.432186, 0.508076, 0.59421, 0.674051, 0.855221", \
                        "0.118647, 0.125324, 0.131472, 0.142429, 0.15512, 0.166295, 0.176332, 0.185522, 0.206911, 0.225318, 0.241586, 0.256383, 0.290685, 0.319971, 0.369574, 0.424737, 0.472262, 0.553786, 0.64596, 0.726856, 0.896877");
                }
            }
        }
    }
}

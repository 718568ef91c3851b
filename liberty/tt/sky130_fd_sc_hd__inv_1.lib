/*
 * Generated file, do not edit: written by approxeffort liberty under make, copied here by make reports.
 * Command: approxeffort liberty sky130_fd_sc_hd__inv_1
 * Corner tt, factor point x = (0, 0, 0, 0): nominal delvto and mulu0, 25 C, 1.8 V.
 * Tables: nominal sweep, 7 ngspice decks, run digest 1cd1d16c66a6a4360317f22b339da4d85d1cad134d6461d7812aa8145ba952b6.
 * Simulator ngspice-45, kit models and netlist sha256 70fc1e3b241467e3e1dc87e5835469b5fba71debd2b218587012f5fd786e2b6e.
 * Header attributes and starting index points from the kit tt Liberty, with index points added where
 * the nominal sweep showed interpolation error over its share; every table value from the runs above.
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

    lu_table_template ("delay_template_18x23") {
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23");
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
                cell_rise ("delay_template_18x23") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.756900125, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.0007087925, 0.000917585, 0.00133517, 0.00161394, 0.00189271, 0.00245025, 0.00300779, 0.00356533, 0.00430974125, 0.0050541525, 0.006542975, 0.0080317975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.096237225, 0.12458615, 0.181284");
                    values ("0.0172296, 0.0190404, 0.0208209, 0.0242945, 0.0265481, 0.0287905, 0.0332116, 0.0375354, 0.0418335, 0.0475063, 0.0531653, 0.0643605, 0.075465, 0.086571, 0.115984, 0.145339, 0.203908, 0.282459, 0.360542, 0.516597, 0.725317, 0.9339, 1.35107", \
                        "0.022966, 0.0246645, 0.0263421, 0.02968, 0.0318866, 0.0340739, 0.0384422, 0.0427509, 0.0470824, 0.0527525, 0.0584531, 0.069727, 0.080812, 0.092052, 0.121664, 0.151163, 0.210034, 0.288324, 0.366466, 0.522582, 0.7313, 0.93993, 1.35715", \
                        "0.0296075, 0.031601, 0.0332495, 0.0364736, 0.0386387, 0.0407744, 0.0450628, 0.0493783, 0.0536419, 0.0593165, 0.0649729, 0.076211, 0.087436, 0.098528, 0.128276, 0.157788, 0.216774, 0.294832, 0.373215, 0.529611, 0.73826, 0.94686, 1.36407", \
                        "0.0349614, 0.0373235, 0.0394937, 0.0433764, 0.0456093, 0.0477235, 0.0519814, 0.056198, 0.0604368, 0.0660713, 0.0716805, 0.082944, 0.094134, 0.105242, 0.134967, 0.16455, 0.223547, 0.301717, 0.380075, 0.536467, 0.74508, 0.95385, 1.37112", \
                        "0.0453329, 0.0484666, 0.0513223, 0.0564355, 0.0594722, 0.0623173, 0.0675429, 0.0722549, 0.0764853, 0.0820642, 0.087636, 0.098727, 0.109929, 0.121054, 0.150717, 0.180285, 0.23929, 0.317795, 0.395935, 0.552468, 0.76116, 0.96982, 1.38717", \
                        "0.0540998, 0.0579019, 0.0613449, 0.0674746, 0.0711492, 0.0745906, 0.0808093, 0.086475, 0.091626, 0.097985, 0.10382, 0.114865, 0.125962, 0.137003, 0.166597, 0.196142, 0.254914, 0.333643, 0.412012, 0.568399, 0.7772, 0.98596, 1.40332", \
                        "0.0629559, 0.0674179, 0.0714769, 0.078698, 0.0830285, 0.0870349, 0.0944189, 0.100943, 0.106993, 0.114424, 0.121196, 0.133526, 0.144637, 0.155711, 0.185157, 0.21451, 0.273602, 0.35217, 0.430454, 0.586884, 0.79571, 1.00446, 1.42191", \
                        "0.0709856, 0.0760193, 0.0806237, 0.0888297, 0.0937737, 0.098309, 0.10659, 0.114103, 0.120951, 0.129313, 0.136931, 0.150782, 0.163135, 0.174413, 0.203823, 0.233297, 0.291961, 0.370688, 0.448956, 0.605432, 0.81429, 1.02305, 1.44048", \
                        "0.085377, 0.091515, 0.097045, 0.106942, 0.112874, 0.118431, 0.12837, 0.137501, 0.145696, 0.155857, 0.164996, 0.181667, 0.196402, 0.209886, 0.241329, 0.270603, 0.329356, 0.407901, 0.486089, 0.642591, 0.8514, 1.06017, 1.47766", \
                        "0.100396, 0.107429, 0.113904, 0.125387, 0.132414, 0.138773, 0.150553, 0.161185, 0.170864, 0.182734, 0.193563, 0.213098, 0.23046, 0.246029, 0.282672, 0.314, 0.372766, 0.450986, 0.529048, 0.685364, 0.89434, 1.10312, 1.52061", \
                        "0.114278, 0.122071, 0.129363, 0.142223, 0.15007, 0.157353, 0.170619, 0.182613, 0.19374, 0.207022, 0.219414, 0.241465, 0.261052, 0.278853, 0.319988, 0.355282, 0.415902, 0.494162, 0.572275, 0.72841, 0.93734, 1.14611, 1.56353", \
                        "0.127436, 0.135934, 0.143786, 0.157986, 0.166527, 0.17456, 0.18938, 0.202463, 0.214622, 0.22961, 0.243227, 0.267584, 0.289321, 0.309006, 0.354639, 0.393367, 0.459243, 0.537483, 0.615454, 0.771719, 0.98039, 1.18915, 1.60654", \
                        "0.140059, 0.149198, 0.157657, 0.172907, 0.182279, 0.190927, 0.206886, 0.221149, 0.23433, 0.250587, 0.265522, 0.292047, 0.315714, 0.337304, 0.386926, 0.429106, 0.500365, 0.580753, 0.658671, 0.814937, 1.02355, 1.23219, 1.64955", \
                        "0.154151, 0.163926, 0.173093, 0.189352, 0.199313, 0.208752, 0.225838, 0.241424, 0.25575, 0.273337, 0.289492, 0.318816, 0.344321, 0.36796, 0.422151, 0.467964, 0.545388, 0.630855, 0.708943, 0.864729, 1.07326, 1.28192, 1.69926", \
                        "0.167852, 0.178254, 0.187828, 0.205255, 0.215778, 0.225773, 0.244084, 0.260815, 0.276124, 0.29507, 0.312408, 0.343771, 0.371493, 0.396592, 0.454778, 0.504718, 0.587528, 0.679209, 0.758864, 0.914797, 1.12315, 1.33169, 1.74895", \
                        "0.194392, 0.205779, 0.216188, 0.235487, 0.24719, 0.258243, 0.278586, 0.297193, 0.314518, 0.335596, 0.355101, 0.390574, 0.422114, 0.450654, 0.516307, 0.572787, 0.666614, 0.769742, 0.857764, 1.01486, 1.22286, 1.43129, 1.84841", \
                        "0.219807, 0.232171, 0.243451, 0.264411, 0.277099, 0.288968, 0.31113, 0.331596, 0.350214, 0.373441, 0.394926, 0.433801, 0.468734, 0.500366, 0.573285, 0.635427, 0.739362, 0.8536, 0.950342, 1.11499, 1.32288, 1.53117, 1.94805", \
                        "0.244797, 0.257865, 0.269883, 0.292066, 0.305796, 0.318493, 0.342298, 0.364257, 0.384359, 0.409417, 0.432581, 0.474643, 0.51238, 0.546679, 0.626374, 0.693901, 0.807507, 0.931731, 1.03714, 1.21445, 1.42313, 1.63115, 2.04777");
                }
                rise_transition ("delay_template_18x23") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.756900125, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.0007087925, 0.000917585, 0.00133517, 0.00161394, 0.00189271, 0.00245025, 0.00300779, 0.00356533, 0.00430974125, 0.0050541525, 0.006542975, 0.0080317975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.096237225, 0.12458615, 0.181284");
                    values ("0.0112929, 0.0135013, 0.0157019, 0.0201134, 0.0230281, 0.025978, 0.0318605, 0.0377411, 0.0435751, 0.0514471, 0.0592591, 0.074911, 0.090579, 0.106197, 0.148111, 0.189929, 0.273606, 0.384643, 0.495886, 0.718307, 1.01555, 1.31307, 1.9077", \
                        "0.0116394, 0.0135738, 0.0156841, 0.0201001, 0.0230477, 0.0259723, 0.0318524, 0.0376997, 0.0436086, 0.0513242, 0.0592305, 0.074899, 0.090579, 0.106217, 0.147746, 0.189748, 0.273025, 0.38482, 0.49604, 0.718613, 1.0158, 1.31319, 1.90759", \
                        "0.0143579, 0.0159197, 0.017583, 0.0212293, 0.0237612, 0.0264138, 0.0318868, 0.037754, 0.0436166, 0.0514458, 0.0592681, 0.074755, 0.090561, 0.106283, 0.147791, 0.189654, 0.273036, 0.385287, 0.496247, 0.718808, 1.01563, 1.31317, 1.90772", \
                        "0.0179489, 0.0192075, 0.0205986, 0.0236919, 0.0259592, 0.0283177, 0.0333984, 0.0385272, 0.0440575, 0.0514528, 0.059146, 0.074898, 0.090563, 0.106154, 0.147993, 0.189755, 0.272928, 0.385247, 0.496496, 0.718847, 1.01599, 1.31319, 1.90754", \
                        "0.0235555, 0.0256801, 0.0276446, 0.0312923, 0.033154, 0.0349994, 0.0390341, 0.0433788, 0.0480853, 0.054727, 0.061564, 0.075818, 0.090827, 0.106064, 0.147914, 0.18974, 0.273054, 0.384437, 0.49632, 0.718718, 1.01595, 1.31306, 1.90771", \
                        "0.0288116, 0.0312715, 0.0335393, 0.0375564, 0.0401145, 0.0423857, 0.0467054, 0.0504736, 0.054465, 0.060285, 0.066325, 0.079496, 0.09318, 0.107727, 0.148118, 0.189756, 0.273602, 0.385223, 0.496088, 0.718388, 1.01594, 1.31318, 1.90764", \
                        "0.0342162, 0.0370675, 0.0396655, 0.0443641, 0.047178, 0.0497925, 0.054672, 0.059164, 0.063179, 0.068245, 0.073847, 0.085402, 0.098337, 0.111605, 0.149915, 0.190147, 0.273235, 0.38457, 0.49619, 0.718416, 1.01596, 1.31296, 1.90758", \
                        "0.0392256, 0.042474, 0.0454253, 0.050649, 0.053764, 0.056638, 0.062033, 0.066996, 0.07151, 0.077187, 0.082241, 0.093095, 0.104791, 0.117185, 0.153131, 0.191703, 0.273615, 0.384435, 0.496216, 0.718555, 1.01587, 1.31317, 1.90764", \
                        "0.048038, 0.051996, 0.055565, 0.061948, 0.065731, 0.069193, 0.0755, 0.081337, 0.086522, 0.093139, 0.099052, 0.110293, 0.12069, 0.1313, 0.163586, 0.199307, 0.276259, 0.384577, 0.496465, 0.718691, 1.01595, 1.31309, 1.9077", \
                        "0.056883, 0.061568, 0.065875, 0.073342, 0.077882, 0.082049, 0.089336, 0.096055, 0.102284, 0.109663, 0.116695, 0.129276, 0.140805, 0.151428, 0.180332, 0.212282, 0.283605, 0.386941, 0.496295, 0.718511, 1.01589, 1.31318, 1.9076", \
                        "0.064884, 0.07029, 0.075046, 0.083802, 0.088736, 0.09343, 0.102015, 0.109601, 0.116619, 0.124985, 0.132874, 0.146844, 0.159305, 0.171009, 0.199516, 0.229035, 0.295115, 0.393827, 0.498883, 0.718545, 1.01576, 1.31304, 1.90771", \
                        "0.072297, 0.078243, 0.083646, 0.093228, 0.098947, 0.104099, 0.113666, 0.122098, 0.129869, 0.139247, 0.147669, 0.163025, 0.176951, 0.189423, 0.219762, 0.247779, 0.310094, 0.403767, 0.504965, 0.719035, 1.01587, 1.31316, 1.9077", \
                        "0.079259, 0.085682, 0.091521, 0.101988, 0.108153, 0.11383, 0.124359, 0.133607, 0.142286, 0.152524, 0.161755, 0.178498, 0.193378, 0.207159, 0.239089, 0.267638, 0.326339, 0.415922, 0.513273, 0.721834, 1.01565, 1.31286, 1.90772", \
                        "0.086865, 0.093768, 0.099959, 0.111505, 0.118335, 0.124583, 0.136148, 0.14637, 0.155617, 0.166829, 0.17704, 0.195258, 0.211206, 0.22624, 0.260814, 0.291086, 0.346771, 0.431654, 0.524798, 0.72732, 1.01605, 1.31307, 1.90758", \
                        "0.094125, 0.101478, 0.108176, 0.120371, 0.127815, 0.134579, 0.147059, 0.15795, 0.168218, 0.180396, 0.191544, 0.210983, 0.228616, 0.24433, 0.280528, 0.313335, 0.369917, 0.450195, 0.538904, 0.735562, 1.01776, 1.31323, 1.90754", \
                        "0.1081, 0.116112, 0.123604, 0.137096, 0.145428, 0.153107, 0.16724, 0.179849, 0.191111, 0.205393, 0.218089, 0.240651, 0.260425, 0.27821, 0.319574, 0.354619, 0.416277, 0.49095, 0.57413, 0.75774, 1.02811, 1.31455, 1.90766", \
                        "0.121413, 0.129962, 0.138083, 0.152699, 0.161769, 0.170244, 0.185808, 0.199605, 0.212621, 0.228134, 0.242462, 0.267729, 0.28977, 0.309568, 0.354975, 0.394024, 0.460245, 0.535937, 0.613682, 0.78671, 1.04597, 1.3224, 1.90765", \
                        "0.134295, 0.143393, 0.15203, 0.167628, 0.177306, 0.18639, 0.20315, 0.218245, 0.232337, 0.249377, 0.265001, 0.292787, 0.317056, 0.338738, 0.388605, 0.430908, 0.501974, 0.582861, 0.657057, 0.82129, 1.06867, 1.33702, 1.90863");
                }
                cell_fall ("delay_template_18x23") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.756900125, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.0007087925, 0.000917585, 0.00133517, 0.00161394, 0.00189271, 0.00245025, 0.00300779, 0.00356533, 0.00430974125, 0.0050541525, 0.006542975, 0.0080317975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.096237225, 0.12458615, 0.181284");
                    values ("0.0102694, 0.0110677, 0.0118418, 0.0133455, 0.0143229, 0.0152844, 0.0171738, 0.019041, 0.0208773, 0.0233213, 0.0257538, 0.0305824, 0.0354165, 0.0402272, 0.0530658, 0.0658334, 0.0914636, 0.125623, 0.159702, 0.227864, 0.318942, 0.409944, 0.591894", \
                        "0.0138677, 0.0150001, 0.0160307, 0.0178655, 0.0189724, 0.019961, 0.0218688, 0.023762, 0.0256288, 0.0280946, 0.0305459, 0.035409, 0.0402671, 0.0450518, 0.0579198, 0.0707139, 0.0963626, 0.130534, 0.164675, 0.23291, 0.323887, 0.414802, 0.596879", \
                        "0.0163297, 0.0178129, 0.0191776, 0.0216031, 0.0230556, 0.0244119, 0.0268964, 0.0291242, 0.031187, 0.0336846, 0.036138, 0.0410359, 0.0459059, 0.0507199, 0.0635743, 0.0764245, 0.10201, 0.136192, 0.170214, 0.238504, 0.329483, 0.42059, 0.6026", \
                        "0.0180247, 0.0198062, 0.0214251, 0.0243319, 0.0260834, 0.0277152, 0.0306894, 0.0333778, 0.0358503, 0.0388759, 0.0416549, 0.0466991, 0.0515589, 0.0564169, 0.0692458, 0.0821246, 0.107685, 0.141944, 0.176058, 0.244258, 0.335296, 0.426249, 0.608333", \
                        "0.020376, 0.0227277, 0.0248562, 0.0286661, 0.0309887, 0.0331503, 0.0370966, 0.0406192, 0.0438713, 0.0478811, 0.0515311, 0.0581609, 0.0640472, 0.0694528, 0.0824586, 0.0953335, 0.120961, 0.15508, 0.189283, 0.257379, 0.348499, 0.439436, 0.621525", \
                        "0.0214716, 0.0243223, 0.0268974, 0.0315027, 0.0342357, 0.0368215, 0.0415984, 0.0458247, 0.0497311, 0.0545239, 0.0589589, 0.0668637, 0.0739424, 0.0803842, 0.0954455, 0.108558, 0.134195, 0.168393, 0.202486, 0.270742, 0.361698, 0.452647, 0.634735", \
                        "0.0218339, 0.025147, 0.0282097, 0.0335649, 0.036838, 0.0398274, 0.0454175, 0.0503204, 0.0549028, 0.0605421, 0.06565, 0.0749724, 0.0832047, 0.0907006, 0.108249, 0.12331, 0.149462, 0.183708, 0.217808, 0.285979, 0.376953, 0.467863, 0.649951", \
                        "0.0215828, 0.0253461, 0.0287187, 0.034839, 0.0384903, 0.0419585, 0.0482133, 0.053778, 0.0589512, 0.0652583, 0.0710945, 0.0815544, 0.0909348, 0.0993667, 0.119171, 0.136076, 0.164785, 0.198951, 0.23317, 0.301105, 0.392127, 0.483121, 0.665194", \
                        "0.0197365, 0.024243, 0.028353, 0.0357728, 0.0401349, 0.0442456, 0.0518612, 0.0586031, 0.0647568, 0.0724999, 0.0793837, 0.0919271, 0.103143, 0.113393, 0.137063, 0.157301, 0.191601, 0.229631, 0.263746, 0.331925, 0.422737, 0.513737, 0.695702", \
                        "0.0162586, 0.0215293, 0.0263825, 0.0350171, 0.0401312, 0.0449535, 0.0537539, 0.0617, 0.068969, 0.0779093, 0.0860777, 0.100911, 0.113916, 0.125834, 0.153512, 0.177181, 0.217153, 0.261229, 0.299006, 0.367384, 0.458188, 0.54903, 0.730876", \
                        "0.0118737, 0.0178147, 0.0232364, 0.0329554, 0.0388487, 0.0443279, 0.0542712, 0.063148, 0.0714289, 0.0814961, 0.0906842, 0.107379, 0.122225, 0.135787, 0.166811, 0.193584, 0.238673, 0.288247, 0.330738, 0.402925, 0.493598, 0.584414, 0.766155", \
                        "0.006759, 0.0132856, 0.0192769, 0.0299977, 0.0364368, 0.0424619, 0.0534915, 0.0635125, 0.0724591, 0.0836528, 0.0938391, 0.112233, 0.128815, 0.143441, 0.178086, 0.207463, 0.257284, 0.311866, 0.358668, 0.437771, 0.529158, 0.619927, 0.801535", \
                        "0.0010429, 0.0081753, 0.0146974, 0.0263616, 0.0333996, 0.0399245, 0.0519863, 0.0627985, 0.0726006, 0.0848326, 0.0958434, 0.116034, 0.133668, 0.149884, 0.187718, 0.219571, 0.273506, 0.333069, 0.383782, 0.469504, 0.56485, 0.655445, 0.836975", \
                        "-0.0059265, 0.0018333, 0.0089766, 0.0216084, 0.0291441, 0.036255, 0.0492658, 0.0609728, 0.0717459, 0.0849289, 0.0971003, 0.118865, 0.138178, 0.155774, 0.196627, 0.23153, 0.290244, 0.354848, 0.409905, 0.502742, 0.605394, 0.696563, 0.877856", \
                        "-0.0133095, -0.0049214, 0.0025839, 0.0161345, 0.024404, 0.031965, 0.0459216, 0.0584849, 0.0700721, 0.0844734, 0.09742, 0.120736, 0.141776, 0.160432, 0.204478, 0.242237, 0.305084, 0.374435, 0.433502, 0.533116, 0.643084, 0.737669, 0.918786", \
                        "-0.0289796, -0.0197231, -0.011194, 0.0040863, 0.013213, 0.0219657, 0.0375459, 0.051743, 0.0647344, 0.0808034, 0.0956981, 0.121906, 0.145811, 0.167019, 0.216466, 0.258809, 0.330458, 0.408668, 0.475179, 0.587243, 0.71081, 0.816474, 1.00096", \
                        "-0.045575, -0.035482, -0.026129, -0.009289, 0.000686, 0.010211, 0.027506, 0.043164, 0.057474, 0.07514, 0.091302, 0.120527, 0.146584, 0.170194, 0.225325, 0.271987, 0.350734, 0.437302, 0.510858, 0.63447, 0.770516, 0.886645, 1.08333", \
                        "-0.062884, -0.051946, -0.041815, -0.023857, -0.012916, -0.002601, 0.016302, 0.033202, 0.048719, 0.06783, 0.08548, 0.117471, 0.145666, 0.171169, 0.230955, 0.282071, 0.36781, 0.462017, 0.54221, 0.676491, 0.824124, 0.949962, 1.16274");
                }
                fall_transition ("delay_template_18x23") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.756900125, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.0007087925, 0.000917585, 0.00133517, 0.00161394, 0.00189271, 0.00245025, 0.00300779, 0.00356533, 0.00430974125, 0.0050541525, 0.006542975, 0.0080317975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.096237225, 0.12458615, 0.181284");
                    values ("0.0044934, 0.00535757, 0.00624151, 0.00800873, 0.00918222, 0.0103564, 0.0127141, 0.0150787, 0.0174433, 0.0205981, 0.0237502, 0.030028, 0.0363425, 0.0426611, 0.0594867, 0.0762893, 0.109925, 0.154786, 0.199849, 0.289595, 0.409184, 0.52955, 0.768776", \
                        "0.0068898, 0.00765249, 0.00826199, 0.00950862, 0.0104179, 0.0113808, 0.0133889, 0.0154842, 0.0176664, 0.0206752, 0.0237464, 0.0300444, 0.0363528, 0.0426287, 0.059444, 0.0762566, 0.109981, 0.154868, 0.199626, 0.28966, 0.409149, 0.529012, 0.768576", \
                        "0.00931759, 0.0102617, 0.0111403, 0.0127278, 0.0137062, 0.0146189, 0.0162186, 0.017946, 0.0197654, 0.0223663, 0.0250555, 0.0307064, 0.0366492, 0.0427232, 0.0594617, 0.0762522, 0.109892, 0.154732, 0.199659, 0.289578, 0.409676, 0.529422, 0.76896", \
                        "0.0115418, 0.0126447, 0.0136737, 0.0154899, 0.0166316, 0.0176774, 0.0196244, 0.0214434, 0.023046, 0.0252556, 0.0276366, 0.0327519, 0.038122, 0.0437848, 0.0596461, 0.0762885, 0.109883, 0.154758, 0.199616, 0.289427, 0.40956, 0.529118, 0.769004", \
                        "0.0160885, 0.0175375, 0.0188525, 0.0212002, 0.0225994, 0.0239536, 0.0263943, 0.0286205, 0.0306654, 0.0332954, 0.0357053, 0.040078, 0.0445047, 0.0492713, 0.0631725, 0.0781126, 0.110093, 0.154763, 0.199663, 0.289547, 0.409423, 0.529298, 0.768565", \
                        "0.0201318, 0.0218813, 0.0234596, 0.0262517, 0.0278807, 0.0294878, 0.0323854, 0.0349439, 0.0373612, 0.0403941, 0.0431679, 0.0482757, 0.0529159, 0.0571293, 0.0693334, 0.0828846, 0.112514, 0.155112, 0.199648, 0.289591, 0.409527, 0.529337, 0.768808", \
                        "0.0243672, 0.0264219, 0.0282709, 0.0315122, 0.0335019, 0.035251, 0.0386388, 0.0416186, 0.0444196, 0.0478307, 0.0510025, 0.0567436, 0.0619984, 0.0668236, 0.0783636, 0.0904965, 0.117663, 0.157663, 0.200396, 0.289688, 0.409523, 0.529262, 0.768696", \
                        "0.0283116, 0.0306411, 0.032714, 0.0364077, 0.0385729, 0.0406696, 0.0444091, 0.0477294, 0.0508431, 0.0546291, 0.0581488, 0.0645715, 0.0702767, 0.0755816, 0.0883675, 0.0996019, 0.124642, 0.162367, 0.203118, 0.289588, 0.409639, 0.529208, 0.768885", \
                        "0.0356043, 0.0384147, 0.0409096, 0.045364, 0.0480008, 0.0503934, 0.0549514, 0.0589628, 0.0625075, 0.0671748, 0.0712628, 0.0786796, 0.0855273, 0.0917269, 0.106524, 0.11938, 0.142258, 0.175646, 0.212799, 0.293541, 0.4097, 0.529515, 0.768958", \
                        "0.04337, 0.046638, 0.0495804, 0.0547894, 0.0577788, 0.0607357, 0.0659281, 0.0705964, 0.0748673, 0.0801666, 0.0849225, 0.0937245, 0.101452, 0.108564, 0.125393, 0.139895, 0.165325, 0.195545, 0.229097, 0.304072, 0.41325, 0.529684, 0.76884", \
                        "0.050591, 0.0542953, 0.0575609, 0.0634315, 0.0669921, 0.0702614, 0.0761586, 0.0813874, 0.08626, 0.0921532, 0.0973617, 0.107363, 0.116136, 0.124057, 0.142501, 0.158651, 0.186704, 0.218578, 0.249088, 0.318456, 0.422236, 0.533447, 0.768822", \
                        "0.0574851, 0.0615643, 0.0652198, 0.0717894, 0.0756015, 0.0791571, 0.0857404, 0.0915931, 0.0967714, 0.103376, 0.109224, 0.119902, 0.129791, 0.138353, 0.158858, 0.176242, 0.20699, 0.241113, 0.271385, 0.336004, 0.434403, 0.541529, 0.769269", \
                        "0.0642219, 0.0686233, 0.07259, 0.0796482, 0.083872, 0.0877132, 0.0948661, 0.101216, 0.106846, 0.114112, 0.120417, 0.132324, 0.142322, 0.151902, 0.174333, 0.193152, 0.226065, 0.262696, 0.294942, 0.356113, 0.449292, 0.55186, 0.77344", \
                        "0.0716118, 0.0763605, 0.0805934, 0.0883463, 0.0929674, 0.0971671, 0.104701, 0.11162, 0.117879, 0.125625, 0.132782, 0.145392, 0.156418, 0.166805, 0.190606, 0.211421, 0.246378, 0.285636, 0.320418, 0.381373, 0.469064, 0.567179, 0.781318", \
                        "0.0787839, 0.0838223, 0.0885237, 0.0967882, 0.101661, 0.106106, 0.11454, 0.121871, 0.12851, 0.137008, 0.144601, 0.158128, 0.170397, 0.180908, 0.206889, 0.229103, 0.26638, 0.308514, 0.344987, 0.408448, 0.491064, 0.585087, 0.792035", \
                        "0.0925254, 0.098336, 0.103565, 0.11279, 0.118386, 0.123417, 0.132893, 0.141254, 0.148744, 0.158108, 0.16683, 0.181823, 0.195844, 0.208236, 0.236637, 0.261485, 0.303862, 0.34989, 0.390757, 0.460723, 0.5412, 0.627075, 0.82068", \
                        "0.105861, 0.112188, 0.117841, 0.12796, 0.134242, 0.139866, 0.150262, 0.159512, 0.16791, 0.178225, 0.18728, 0.204216, 0.219404, 0.232959, 0.265111, 0.291982, 0.3381, 0.388999, 0.433121, 0.508666, 0.59516, 0.675214, 0.856135", \
                        "0.118939, 0.125394, 0.131606, 0.142878, 0.149511, 0.155547, 0.166676, 0.17691, 0.185726, 0.197272, 0.207564, 0.226101, 0.242407, 0.256666, 0.291053, 0.320513, 0.370742, 0.425902, 0.473323, 0.554933, 0.647087, 0.727512, 0.89738");
                }
            }
        }
    }
}

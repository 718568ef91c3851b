/*
 * Generated file, do not edit: written by approxeffort liberty --corner slow3s under make, copied here by make reports.
 * Command: approxeffort liberty sky130_fd_sc_hd__buf_1 --corner slow3s
 * Corner slow3s: each entry of each table at its own slow 3-sigma point, the unit vector along the gradient
 * at x = 0 of that entry's value (sigma 1/3 coded); the points are in sky130_fd_sc_hd__buf_1.points.json.
 * Values from the process surrogate (build/model): design on-cube, nominal sweep run digest 0cbdc46f7caf11481e502a15d0812bdae9942dfaaed6a1493f6a391e8d8232f8, design run digest e9e9b1c7640cc17ab8331ebdd0dd2aad54e8cbb8c6ec517f7232b7258b785cfb.
 * Simulator ngspice-45, kit models and netlist sha256 70fc1e3b241467e3e1dc87e5835469b5fba71debd2b218587012f5fd786e2b6e.
 * Header attributes and index points as in the tt library of the same cell.
 * Model file sha256 a2ea242384d2145e3b41199678e3fe0cd1103b71e59fdad63f64ed5212c3b37e, as recorded in the points file.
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
                    values ("0.0382057520363, 0.0477991487519, 0.0592200842689, 0.0702966047991, 0.0976013321798, 0.124602278606, 0.192352327816, 0.260042145444, 0.601616920477, 1.46418794606", \
                        "0.0430113303427, 0.0523878644022, 0.0636771828532, 0.0747120700896, 0.102092841638, 0.129100709718, 0.197038443848, 0.264740461011, 0.606271286405, 1.46887132148", \
                        "0.0537083446308, 0.0626682910007, 0.0736286422218, 0.0845025859709, 0.111738560748, 0.138811215374, 0.20679795585, 0.274558831946, 0.616205774991, 1.4788458801", \
                        "0.0630713460239, 0.0718853535345, 0.0826470027987, 0.0933123842937, 0.120147721111, 0.147001669274, 0.214804131779, 0.282540676862, 0.62419669044, 1.48689614281", \
                        "0.0708239415101, 0.0795293028891, 0.0900156199668, 0.100468329755, 0.126981124331, 0.153521757698, 0.221062887869, 0.288644485631, 0.630236230408, 1.49292065779", \
                        "0.0846146010095, 0.0933449681706, 0.103532308159, 0.113585794599, 0.139206736207, 0.165265907247, 0.231912280418, 0.299106195647, 0.640109727378, 1.50253501872", \
                        "0.09510458225, 0.104050255104, 0.114155288231, 0.123994805508, 0.148993534146, 0.17446275399, 0.240101298175, 0.306705656412, 0.646665688652, 1.50880740998", \
                        "0.112316695959, 0.122158748585, 0.132456115507, 0.142136092803, 0.166281929928, 0.190750825309, 0.25411008557, 0.319114732826, 0.65617903743, 1.51670778459", \
                        "0.123801585258, 0.134752421616, 0.145537787795, 0.155289129667, 0.17903425754, 0.202883386455, 0.264570142405, 0.328029496043, 0.661227157264, 1.51990498792", \
                        "0.132757708389, 0.144950516807, 0.156515705893, 0.166526589353, 0.190133814548, 0.213535750994, 0.273803239835, 0.335745807787, 0.663843740955, 1.51933885057", \
                        "0.138734173578, 0.152058737102, 0.164496526723, 0.174927010704, 0.198623191659, 0.221766788772, 0.281035607804, 0.341752047151, 0.664833672226, 1.51696308514", \
                        "0.14273976147, 0.157122672105, 0.170439270308, 0.181375309408, 0.205332200472, 0.228378133818, 0.286905880129, 0.34667490545, 0.665077768735, 1.51312238597", \
                        "0.145448249344, 0.160802230707, 0.174989124089, 0.186484005645, 0.210917376764, 0.233921227481, 0.291930286348, 0.350967728703, 0.665191903854, 1.50856405186");
                }
                rise_transition ("delay_template_13x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00126321, 0.00222729, 0.00319137, 0.005627045, 0.00806272, 0.01421621, 0.0203697, 0.0514623, 0.130015");
                    values ("0.0155720224141, 0.0272766877036, 0.0422263122415, 0.0572403684623, 0.0951536584919, 0.133057479625, 0.228830074986, 0.324679658893, 0.808841492275, 2.03093397772", \
                        "0.0155829049127, 0.027285727878, 0.0422279327714, 0.0572285676794, 0.0951391151343, 0.133063953207, 0.228886857307, 0.324736582449, 0.808554761415, 2.03097691231", \
                        "0.0158928534619, 0.0273783825839, 0.0422479756995, 0.0572401501309, 0.0951655186858, 0.1330732621, 0.228874959122, 0.324754547754, 0.80875476909, 2.03090505058", \
                        "0.0163650609681, 0.0279396103354, 0.0426675848942, 0.0575401264965, 0.0952726208843, 0.133084627434, 0.228877799882, 0.324733125722, 0.808720184414, 2.03088235776", \
                        "0.0168271105276, 0.0281628473123, 0.0429094008962, 0.0578183609064, 0.0954844670393, 0.13325103699, 0.228838647246, 0.324723701151, 0.808769927214, 2.0307786398", \
                        "0.0179377526513, 0.0288559393124, 0.0432677832161, 0.0580470118969, 0.0958371452695, 0.133697023523, 0.229304058245, 0.324894175683, 0.808744493032, 2.03066080516", \
                        "0.0192322067589, 0.0296539651954, 0.0437476440868, 0.058358334554, 0.0960015849019, 0.133942055323, 0.229605181765, 0.325049902983, 0.808342188923, 2.03060290308", \
                        "0.0225830939547, 0.031920077219, 0.0451396783131, 0.0592844538187, 0.0963520821605, 0.134049467166, 0.229848079765, 0.325500774592, 0.80869201384, 2.03059157568", \
                        "0.0257835805109, 0.0346597449576, 0.0470034563976, 0.0605481641839, 0.0967891219559, 0.134327028896, 0.229973998915, 0.325677688952, 0.808976725147, 2.03059406245", \
                        "0.029202164246, 0.0381656217856, 0.0496737242478, 0.0624497963739, 0.0975768929996, 0.134741895168, 0.230165730048, 0.325762848033, 0.80923590552, 2.03085072795", \
                        "0.0324773239773, 0.0415395474182, 0.0525533752786, 0.0646370899133, 0.0986093480026, 0.135272161704, 0.230281214298, 0.325858261811, 0.809437000836, 2.0310387122", \
                        "0.0355974650194, 0.0447770214915, 0.0555119440775, 0.0670071734967, 0.0998692623946, 0.135985543015, 0.230389886219, 0.325965358111, 0.809527850449, 2.03118722451", \
                        "0.0385079985356, 0.047878759992, 0.0584352387063, 0.0694679087559, 0.101347999024, 0.13692576509, 0.230739272712, 0.326200783177, 0.809670298843, 2.03133547394");
                }
                cell_fall ("delay_template_13x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00126321, 0.00222729, 0.00319137, 0.005627045, 0.00806272, 0.01421621, 0.0203697, 0.0514623, 0.130015");
                    values ("0.0500332613255, 0.0557663066796, 0.0616598230523, 0.0668762612542, 0.078850814912, 0.0901819386673, 0.118305353637, 0.146449303813, 0.289826797985, 0.653183954103", \
                        "0.0554941872481, 0.0611908475193, 0.0670666533532, 0.0722781404434, 0.0842488273162, 0.0955754835987, 0.123682406495, 0.151817649816, 0.295193443544, 0.658511344002", \
                        "0.0695314029308, 0.0751654873104, 0.0810100736186, 0.086210560881, 0.0981657044698, 0.109469476987, 0.137507717133, 0.165578799479, 0.308813305153, 0.672040604958", \
                        "0.0864326878365, 0.0920107042619, 0.0977997055993, 0.102962177145, 0.114868809279, 0.126129266981, 0.154020026892, 0.181968893267, 0.324906473692, 0.688000877593", \
                        "0.101776775034, 0.107547409779, 0.113485442879, 0.118719587913, 0.130668766175, 0.141904987182, 0.169617608507, 0.1973937313, 0.339822426521, 0.70266785191", \
                        "0.132313810346, 0.138633706463, 0.144869506652, 0.150317772594, 0.162662595491, 0.174117407135, 0.201838825908, 0.229163376622, 0.370010059948, 0.731837532706", \
                        "0.158757473101, 0.165769003152, 0.17248512892, 0.178200433501, 0.190839525486, 0.20235759257, 0.229967601007, 0.257254403361, 0.396451783133, 0.756765981264", \
                        "0.210264308399, 0.21860668512, 0.226414589143, 0.232786698868, 0.246211222892, 0.258042783062, 0.285675390865, 0.312502944656, 0.449848948405, 0.806004611292", \
                        "0.254658897973, 0.264084850867, 0.272833544855, 0.279881085605, 0.294264608306, 0.306506656575, 0.334440358383, 0.361131659218, 0.496480857158, 0.848922967714", \
                        "0.300682315549, 0.311140622892, 0.320800577917, 0.328543803714, 0.344090661644, 0.356886963642, 0.385278042169, 0.411934371467, 0.545466598079, 0.894019904321", \
                        "0.343354355391, 0.354671683717, 0.36512172222, 0.37348714047, 0.390126389779, 0.40356340779, 0.432477471214, 0.459238387458, 0.591426293435, 0.936383553732", \
                        "0.383982792531, 0.396071592532, 0.407216747181, 0.416113458734, 0.433799968552, 0.447881461326, 0.477429002987, 0.504360850923, 0.635543844589, 0.977128260523", \
                        "0.423410166352, 0.436179528615, 0.44794756088, 0.457358396905, 0.476002680459, 0.490745412711, 0.520964898889, 0.54818644274, 0.67868488603, 1.01742730527");
                }
                fall_transition ("delay_template_13x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.00126321, 0.00222729, 0.00319137, 0.005627045, 0.00806272, 0.01421621, 0.0203697, 0.0514623, 0.130015");
                    values ("0.0101567212618, 0.0148197840335, 0.0204794941733, 0.0260655429112, 0.0402486228985, 0.0546448003068, 0.0917026979579, 0.12925817293, 0.320062161086, 0.802365922297", \
                        "0.0101630838898, 0.0148301436219, 0.0204888851773, 0.0260738755175, 0.0402482121912, 0.0546454356416, 0.0917050969139, 0.129258005127, 0.320013400878, 0.802215796187", \
                        "0.0101949546399, 0.0148802019423, 0.0205423359655, 0.0261168349677, 0.0402747844652, 0.054657993727, 0.091698650882, 0.129237805191, 0.32003235747, 0.802137757356", \
                        "0.0104972589874, 0.0150964006866, 0.020701132549, 0.0262290088482, 0.0403314297774, 0.0546833083994, 0.0916994384403, 0.129245072884, 0.320007831191, 0.802278670325", \
                        "0.0114019304892, 0.0160633716698, 0.0215881171368, 0.0270025974016, 0.0408265714825, 0.0549704587241, 0.0918010129479, 0.129281056658, 0.319999308767, 0.802261593997", \
                        "0.0136753208749, 0.0179196525815, 0.0232820580828, 0.0287147221528, 0.0425859755535, 0.0566749069316, 0.0928853165845, 0.129902098992, 0.319957184647, 0.8021721077", \
                        "0.0158712480296, 0.0200053088527, 0.0251011954372, 0.030347433995, 0.0438481582901, 0.0577552994227, 0.0940012222359, 0.130771246362, 0.320137219594, 0.802026185111", \
                        "0.0201128622162, 0.0246147993488, 0.0295070393814, 0.034242981092, 0.0468053501387, 0.0601295785968, 0.0953980346374, 0.13208839632, 0.321325598908, 0.801990954483", \
                        "0.0236439477061, 0.0285579286954, 0.0335000930958, 0.0380779193091, 0.0499536431739, 0.0626793672056, 0.0969525552938, 0.133119793621, 0.322148055397, 0.802678306529", \
                        "0.0271573962531, 0.0324731356677, 0.0376576009768, 0.0422578412828, 0.0537702134266, 0.0658657234658, 0.0989065238276, 0.134396529598, 0.322562367085, 0.803363092068", \
                        "0.0303291568231, 0.0360093027689, 0.04147010776, 0.0462152053524, 0.0574938444844, 0.0690852728189, 0.100982763771, 0.135757856271, 0.322772157893, 0.803976018518", \
                        "0.0332671146742, 0.0392758774521, 0.0450494591102, 0.0499639851649, 0.0611134945576, 0.0722907590095, 0.103150050676, 0.13718632524, 0.323035680592, 0.804501434786", \
                        "0.0360294585255, 0.0423233168159, 0.0483531006229, 0.053441504742, 0.0646227899708, 0.0754550788234, 0.105429651122, 0.138776302961, 0.323451041121, 0.804930655654");
                }
            }
        }
    }
}

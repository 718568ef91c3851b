/*
 * Generated file, do not edit: written by approxeffort liberty --corner slow3s under make, copied here by make reports.
 * Command: approxeffort liberty sky130_fd_sc_hd__inv_1 --corner slow3s
 * Corner slow3s: each entry of each table at its own slow 3-sigma point, the unit vector along the gradient
 * at x = 0 of that entry's value (sigma 1/3 coded); the points are in sky130_fd_sc_hd__inv_1.points.json.
 * Values from the process surrogate (build/model): design on-cube, nominal sweep run digest 04c2f378d32f1d0e71db2357e552a610d4ec38f03f2e7657483f6032daf9d399, design run digest 9923b5fb827922be44c1a4917dc712202de9e8f57f6eaed73daa2d41eebba671.
 * Simulator ngspice-45, kit models and netlist sha256 70fc1e3b241467e3e1dc87e5835469b5fba71debd2b218587012f5fd786e2b6e.
 * Header attributes and index points as in the tt library of the same cell.
 * Model file sha256 daf49bdd783b82a4070a737b1068f2476fb400f7a1a91d838c256b930fa3da87, as recorded in the points file.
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
                    values ("0.0196325207452, 0.0217836313653, 0.0238951427319, 0.0280046861006, 0.0333483439515, 0.0385708263969, 0.0437145750386, 0.0488023544068, 0.0622354549522, 0.0755033788629, 0.0887088345834, 0.101848734217, 0.136884575863, 0.171761954721, 0.241492012864, 0.334454213861, 0.427267551835, 0.613191130137, 0.861038893541, 1.10902871907, 1.60487542503", \
                        "0.0255558577755, 0.0275802705761, 0.0295856505027, 0.0335591479715, 0.0388021240265, 0.0439830533805, 0.0491103695089, 0.0542172801008, 0.0677168886557, 0.0810775276578, 0.0943544628833, 0.107576861638, 0.142753099769, 0.177736231103, 0.247539272641, 0.340645742516, 0.433649639987, 0.619364221434, 0.867332127658, 1.11531344561, 1.61124014933", \
                        "0.0328816304711, 0.0348695924154, 0.0367876998347, 0.040655473132, 0.045784101066, 0.0508886445702, 0.0559834452631, 0.0610521262253, 0.0745010985523, 0.0878670702751, 0.10116024294, 0.114418005083, 0.149645977472, 0.184710775514, 0.254603337191, 0.34777334419, 0.440806185304, 0.62660391014, 0.874745211199, 1.12270499167, 1.61857769411", \
                        "0.0394082381756, 0.041878335017, 0.044080102882, 0.0479922530835, 0.0530472944368, 0.0580783858425, 0.063123416652, 0.0681581066616, 0.0815336742164, 0.0948617736148, 0.10816545808, 0.121406547378, 0.156642569822, 0.191774936665, 0.261694861531, 0.354902230369, 0.447965917929, 0.633951987424, 0.881955315744, 1.12999301948, 1.62593571612", \
                        "0.0520566202959, 0.0553088029153, 0.0582713542149, 0.0635539129328, 0.0696949687714, 0.075028585963, 0.0800490076303, 0.0849955439017, 0.0982363007045, 0.111490698783, 0.12472624211, 0.137927670288, 0.173098522826, 0.208229141537, 0.278246472134, 0.371532388008, 0.464695972471, 0.650719744311, 0.89882228842, 1.14691803951, 1.64285925251", \
                        "0.0630204809595, 0.0669671383593, 0.0705472469859, 0.0769150318997, 0.0842793042576, 0.0907644470071, 0.0966281721308, 0.101974979479, 0.115264203898, 0.128399659607, 0.141571540689, 0.154740237013, 0.189851378349, 0.224954883994, 0.294929299191, 0.388323838559, 0.481468136802, 0.667530845465, 0.91575921722, 1.16385371438, 1.65982675058", \
                        "0.0743660247285, 0.079017231629, 0.0832513323448, 0.0907467389518, 0.0994004280656, 0.106985090081, 0.113821628141, 0.120092875535, 0.134857076211, 0.148120559884, 0.161200322839, 0.17429498742, 0.209334105124, 0.244326560583, 0.314339815505, 0.407694439605, 0.500714867341, 0.686922424507, 0.935099384999, 1.18328531535, 1.67936749044", \
                        "0.0847739806886, 0.0900792412359, 0.0948903917135, 0.103427129595, 0.113249271276, 0.121865343689, 0.129594534414, 0.136669930399, 0.153328431696, 0.167711589375, 0.180962493196, 0.194025726178, 0.228941259482, 0.263943346566, 0.33383587197, 0.427047541349, 0.520214293541, 0.706316788562, 0.954669162034, 1.20278742424, 1.69895012534", \
                        "0.103755418127, 0.110189264422, 0.116028836398, 0.126415500016, 0.138351195668, 0.148800337956, 0.158163597723, 0.16672856333, 0.18677350463, 0.204048738568, 0.219399727349, 0.233406759728, 0.268425701495, 0.303224121243, 0.372960137131, 0.466099947493, 0.559218619215, 0.745345832465, 0.993679145575, 1.24186669853, 1.73806629319", \
                        "0.123629260455, 0.131174826848, 0.138024317158, 0.150236731531, 0.164315931895, 0.176647117749, 0.187723244832, 0.1977866707, 0.221364416497, 0.241599559323, 0.259414327796, 0.275150657788, 0.313848552411, 0.350061519592, 0.418520310712, 0.510703318468, 0.603746282054, 0.790499500428, 1.03883071944, 1.28702864171, 1.78324882276", \
                        "0.142271912481, 0.150738541065, 0.158466618921, 0.172277411601, 0.188254764955, 0.202278300244, 0.214849766901, 0.226318269632, 0.253101561833, 0.276041447973, 0.296242992695, 0.314167167034, 0.357107341032, 0.39599246963, 0.464308544469, 0.555084976726, 0.648059939188, 0.835765306296, 1.08406338765, 1.3322455635, 1.82846722249", \
                        "0.160099722451, 0.16935204868, 0.177853572964, 0.193090250813, 0.210773114908, 0.226310468955, 0.240252516796, 0.253009307939, 0.2827623684, 0.30820530285, 0.330671139771, 0.350890614402, 0.398247057004, 0.439506989538, 0.510500426707, 0.59977045862, 0.692606254223, 0.881113236766, 1.12922330347, 1.37738863977, 1.87371934732", \
                        "0.17732044147, 0.187306536973, 0.196494107995, 0.212992971306, 0.232204102166, 0.249135760682, 0.264354687786, 0.278287015316, 0.310798962282, 0.338577291241, 0.363154634572, 0.385396208425, 0.43692726267, 0.480810295474, 0.555426904347, 0.64527351186, 0.737874194455, 0.926535726964, 1.17413941944, 1.42231884891, 1.91900308171", \
                        "0.196563393023, 0.207274425161, 0.217145919371, 0.234968444219, 0.25580818907, 0.274196143183, 0.290752268189, 0.305938144677, 0.341402668323, 0.371764637581, 0.398588842019, 0.422847864778, 0.478982850099, 0.526705308774, 0.60719423644, 0.701464287587, 0.792719959975, 0.978977450696, 1.22547929757, 1.47371711107, 1.97123950639", \
                        "0.215320974065, 0.226695242188, 0.237205247047, 0.256194079035, 0.278474305622, 0.29823150821, 0.316047050487, 0.332374367514, 0.370620309811, 0.40338276826, 0.432345559523, 0.458525786542, 0.519003769959, 0.570363446505, 0.656804653883, 0.756686271532, 0.848118307851, 1.0314932341, 1.27674663353, 1.52504963354, 2.02353027097", \
                        "0.25184583785, 0.264327992761, 0.275904640842, 0.296974707742, 0.321875416348, 0.34398008071, 0.364030747039, 0.382472566708, 0.425757117813, 0.462923562569, 0.495832006013, 0.525587968065, 0.59425916589, 0.652456950317, 0.750069442378, 0.860500696724, 0.957840914093, 1.13670144146, 1.37920997971, 1.62764483955, 2.1281950251", \
                        "0.287412329418, 0.300835148086, 0.313341870693, 0.336191398317, 0.363240469323, 0.387431322533, 0.409447056074, 0.429719043265, 0.477541176164, 0.518719449019, 0.555224815643, 0.588241687375, 0.664471115495, 0.729020739181, 0.837055098411, 0.957251560798, 1.06105692546, 1.24224214977, 1.48170532605, 1.73024220042, 2.23298144486", \
                        "0.322303291638, 0.336551769104, 0.349866444859, 0.374193945577, 0.403198319225, 0.429245771312, 0.452999908813, 0.474916282991, 0.526795204531, 0.571623794557, 0.611447023077, 0.647495622249, 0.730783642834, 0.801281732317, 0.919150151566, 1.04848923079, 1.1586571494, 1.34799402976, 1.58503236673, 1.83345133416, 2.33787466547");
                }
                rise_transition ("delay_template_18x21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.756900125, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.0007087925, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00300779, 0.00356533, 0.0050541525, 0.006542975, 0.0080317975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.096237225, 0.12458615, 0.181284");
                    values ("0.0131425818335, 0.0157402487603, 0.0183330399295, 0.0235202213959, 0.030443321452, 0.0373595325999, 0.044276701218, 0.0512024034108, 0.069681447713, 0.0881490545338, 0.106607890979, 0.125072743788, 0.174417349981, 0.22369398389, 0.322335283764, 0.453950876018, 0.585739479358, 0.849191698632, 1.20087064339, 1.55230259241, 2.25507649524", \
                        "0.0131490609699, 0.0157023113579, 0.0183045565367, 0.0234962473269, 0.0304272265809, 0.0373489658775, 0.0442699695502, 0.0512014034067, 0.0696629748504, 0.0881438139267, 0.106604098413, 0.125083864546, 0.174399580688, 0.223738416749, 0.322330012046, 0.454000186423, 0.585802609231, 0.849332332904, 1.20104030001, 1.55231531133, 2.2551791402", \
                        "0.0149431393213, 0.017011301087, 0.0191936896144, 0.0238095330746, 0.0304633161161, 0.0373144180954, 0.0442520685023, 0.0511795430811, 0.0696720174734, 0.0881580216788, 0.106630970766, 0.125095536908, 0.174390534653, 0.223737084626, 0.322461361347, 0.454057040853, 0.585922463667, 0.849268833761, 1.2008360681, 1.55215166459, 2.25498988413", \
                        "0.0183743864366, 0.0198311476249, 0.0214673019728, 0.025563239024, 0.0315140976895, 0.037809619694, 0.0444002532839, 0.0512083558472, 0.0696637193947, 0.0881479559775, 0.106601902809, 0.125063891648, 0.174472661792, 0.223724953146, 0.322407435389, 0.454024900125, 0.585873136893, 0.849057179306, 1.20088292452, 1.55223151084, 2.25504341639", \
                        "0.0244229129648, 0.0266562572763, 0.0286577059506, 0.0322163656106, 0.0367294793186, 0.041963050318, 0.0476506543867, 0.0536155731503, 0.0704519421812, 0.0882524329752, 0.106601258694, 0.125073236022, 0.174375799905, 0.223769413065, 0.322384943734, 0.45415553555, 0.585750371043, 0.849205642484, 1.20101062713, 1.5522318375, 2.25524919127", \
                        "0.0297571566134, 0.0323215865989, 0.0346700113206, 0.0389650577327, 0.0438355421239, 0.0484937726942, 0.0531958622064, 0.0584075483288, 0.0737318993808, 0.0902018075543, 0.107476714763, 0.125314640699, 0.174328438497, 0.223715832619, 0.322393902293, 0.454135293061, 0.585921322072, 0.849316193183, 1.20093127204, 1.55222406038, 2.25510749903", \
                        "0.0354508568584, 0.03839703073, 0.0410717338203, 0.0459029119482, 0.0515846051024, 0.0566637754066, 0.0613024223499, 0.0659349561137, 0.0793592598627, 0.0945033035122, 0.110640580257, 0.127416943881, 0.174674510115, 0.223665460144, 0.322364888853, 0.454168574649, 0.585834092344, 0.84926830979, 1.20097863705, 1.5523020491, 2.25513153033", \
                        "0.0407653469227, 0.0440587904339, 0.0470364034993, 0.0523833617615, 0.0586619852024, 0.0642538305643, 0.0694467905035, 0.074112682942, 0.0865116746947, 0.100321745762, 0.115365829107, 0.131247840825, 0.17634822547, 0.224012008894, 0.322372493231, 0.454790594012, 0.586262273269, 0.849103616361, 1.20086964219, 1.5522356348, 2.25501562393", \
                        "0.0504963037257, 0.054454373029, 0.0580354406029, 0.0643694825164, 0.0717473466917, 0.0782706847311, 0.0841886680045, 0.0896738093349, 0.102903137549, 0.115231709684, 0.128110463372, 0.142202710647, 0.183405136689, 0.227857295716, 0.322554692219, 0.453450653449, 0.585566719364, 0.848818954664, 1.20081989848, 1.55230161819, 2.25495050282", \
                        "0.0605501991944, 0.0652164371516, 0.0694344428684, 0.0768772133704, 0.0854655176286, 0.0929774593029, 0.0997487245538, 0.106113638519, 0.120585300294, 0.134203853896, 0.148138440046, 0.160626134051, 0.196167639049, 0.236914741678, 0.32692266354, 0.453382918262, 0.584103568247, 0.848626663071, 1.20104655815, 1.55263919392, 2.2549539351", \
                        "0.0697644875147, 0.0751234494911, 0.0799436175921, 0.0884166296022, 0.0981331130937, 0.106572014253, 0.114186509906, 0.121246522337, 0.137404613322, 0.152136810422, 0.166614548069, 0.179488097704, 0.211886002546, 0.249228623447, 0.334393219854, 0.45645298525, 0.584196195495, 0.848141686802, 1.20124178696, 1.55293052806, 2.25494602204", \
                        "0.0784014382195, 0.0843423479759, 0.0897106903224, 0.0991631280377, 0.109946050333, 0.119308640148, 0.127727233108, 0.135417992837, 0.15336462495, 0.169169878797, 0.184001362495, 0.197446786472, 0.22992302322, 0.264174921416, 0.344434294856, 0.462022883771, 0.586922156922, 0.847538628215, 1.20135201591, 1.55315693563, 2.25494705818", \
                        "0.0865181469493, 0.0930236046723, 0.0989006283625, 0.109231717618, 0.121074499319, 0.131292535632, 0.140457444405, 0.148794487178, 0.168324867036, 0.185266460945, 0.200544546134, 0.214639475393, 0.248495335594, 0.281654421635, 0.356668957445, 0.469844981109, 0.591915035943, 0.848786989194, 1.20139369114, 1.5532397179, 2.25495733811", \
                        "0.0953441067383, 0.102489861543, 0.108924684577, 0.120263024812, 0.133208036023, 0.144369653542, 0.154329773459, 0.163463849393, 0.184719715237, 0.203030564944, 0.219450558626, 0.234482396157, 0.270449181146, 0.303137723558, 0.373422564657, 0.480720328578, 0.59874435126, 0.850021495034, 1.19778201746, 1.55073118271, 2.25495468287", \
                        "0.103750220191, 0.111469637197, 0.118431805383, 0.130717513547, 0.144682900774, 0.156848163303, 0.167621237669, 0.177466409146, 0.200319889297, 0.219948740754, 0.237459776895, 0.253556946791, 0.291547536923, 0.325121856284, 0.392140254353, 0.492812345177, 0.606953379511, 0.853499045636, 1.19547697045, 1.54795983638, 2.25494604793", \
                        "0.119577125669, 0.128286712723, 0.136202754288, 0.150222345504, 0.166239908528, 0.18014984783, 0.192470821296, 0.203695317981, 0.22963389401, 0.251816510623, 0.271462553808, 0.289426867292, 0.331500461397, 0.368299174659, 0.434271462599, 0.523597830428, 0.629690425883, 0.866828962746, 1.19730789709, 1.54327460927, 2.25495368547", \
                        "0.134457241623, 0.1440493153, 0.152808007157, 0.168375091067, 0.186265203234, 0.201775355824, 0.215503984731, 0.22804663294, 0.257017155589, 0.281591994378, 0.303319917833, 0.32302440651, 0.369086843647, 0.4089586577, 0.478346367157, 0.565933519901, 0.663660638895, 0.886771987397, 1.20529369657, 1.54436807828, 2.25476355859", \
                        "0.148614565265, 0.159022122535, 0.168537189793, 0.185489954283, 0.205034155801, 0.222079329402, 0.237173329309, 0.250962231219, 0.28273362569, 0.309662558569, 0.333367535928, 0.35480408037, 0.404700056156, 0.447617647322, 0.521708530132, 0.612391797245, 0.704026716719, 0.911971634507, 1.21830192898, 1.55076970912, 2.25441105604");
                }
                cell_fall ("delay_template_18x21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.756900125, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.0007087925, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00300779, 0.00356533, 0.0050541525, 0.006542975, 0.0080317975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.096237225, 0.12458615, 0.181284");
                    values ("0.0111905840717, 0.0120843418635, 0.0129520949731, 0.0146278125517, 0.0167907591582, 0.0188949756735, 0.0209691177661, 0.0230203674504, 0.0284452481595, 0.0338243232189, 0.039180863302, 0.0445351492768, 0.0587904004367, 0.073004032088, 0.101455480868, 0.139384201108, 0.177352269416, 0.253203238617, 0.354454980814, 0.455786000019, 0.658308113773", \
                        "0.0155683278, 0.0167208618092, 0.017771394849, 0.0196140900577, 0.0217958335834, 0.0239247768466, 0.0260236585748, 0.0280975578872, 0.0335755752235, 0.0389905105344, 0.0443776588039, 0.0497463831952, 0.0640321696981, 0.0782779424324, 0.106734691029, 0.144690268362, 0.182626258289, 0.258496130084, 0.359801063881, 0.461081712801, 0.663632818695", \
                        "0.0190095504887, 0.0205257702535, 0.0219077427375, 0.0243786217398, 0.0272383220247, 0.0297554747637, 0.0320108631946, 0.0341063707222, 0.039588432958, 0.0450220303702, 0.0504220708794, 0.0558031958885, 0.0701032662113, 0.0843736589021, 0.11287064874, 0.150857277924, 0.188822652451, 0.264702308679, 0.366029400814, 0.467248066452, 0.669795207825", \
                        "0.021661742525, 0.0234762173636, 0.0251352465182, 0.028101431522, 0.0315416545514, 0.0345649155761, 0.0372976057266, 0.0398013953104, 0.0456857302783, 0.0511208642574, 0.0565212896498, 0.0618997621255, 0.0762147364049, 0.090488144793, 0.118982446624, 0.15698759732, 0.194950680448, 0.270845193366, 0.372171776905, 0.473433968691, 0.67599499991", \
                        "0.0261718745355, 0.0285735534867, 0.0307688241486, 0.0346860488426, 0.0392273644406, 0.0432203303838, 0.0468321746322, 0.0501328323108, 0.057906895162, 0.0646186731504, 0.07060498873, 0.0761092192813, 0.09040167345, 0.104664975479, 0.133149353431, 0.171145290147, 0.209118931174, 0.284959688088, 0.386353861806, 0.487659220195, 0.690191880597", \
                        "0.0293881748382, 0.0322899168125, 0.0349384406775, 0.0396681346534, 0.0451358667431, 0.0499522403661, 0.0542876488047, 0.0582672256657, 0.0676099557224, 0.0756676163241, 0.0828537557557, 0.0893857571241, 0.104702183532, 0.11895940621, 0.147411226362, 0.185385153286, 0.223345275929, 0.299225011734, 0.400477276926, 0.501849341015, 0.704379148302", \
                        "0.0321378155382, 0.0355531195446, 0.0386723368948, 0.0442215690087, 0.0506456074681, 0.0562801274021, 0.0613808785919, 0.0660268983961, 0.0769660767584, 0.0863829154109, 0.0947619461377, 0.1023969246, 0.120180270483, 0.135462321635, 0.16390558829, 0.201536636584, 0.239496571981, 0.315648201237, 0.416984739371, 0.518232170729, 0.720762307377", \
                        "0.034182289531, 0.0380632813492, 0.0415986132331, 0.0479030555503, 0.0551947047863, 0.0615924053966, 0.0673363501724, 0.0726096585623, 0.0849716879474, 0.0956272746663, 0.105108793562, 0.113699443, 0.133746524007, 0.150927185484, 0.180486308834, 0.21716533802, 0.25515723963, 0.332107665643, 0.433388029398, 0.534630060574, 0.737116348094", \
                        "0.0368928169107, 0.041600674952, 0.045885833268, 0.0535185391223, 0.0623459865867, 0.0700827960655, 0.0770472348028, 0.0834198702624, 0.0983328466013, 0.111176820357, 0.122586832524, 0.132928407761, 0.156984106496, 0.17754507292, 0.212353668283, 0.252265354682, 0.289503852527, 0.365009275386, 0.465542550947, 0.566839180388, 0.769919110057", \
                        "0.0384348700775, 0.0439930879696, 0.0490284463607, 0.0580246253822, 0.0684268360467, 0.0775337956139, 0.0857246321849, 0.0932138960161, 0.110769492815, 0.125801155141, 0.139166985659, 0.151325006528, 0.179420897198, 0.2034314093, 0.243807333649, 0.289351314798, 0.329531795735, 0.403576377366, 0.503091961747, 0.604297902262, 0.807809403426", \
                        "0.0389205234845, 0.0452422772475, 0.0509393036393, 0.0611620725819, 0.072998288914, 0.0833326952977, 0.0926214177335, 0.101158130374, 0.121014064564, 0.138072186793, 0.153247030767, 0.166943287776, 0.198756607919, 0.225863713037, 0.271435883834, 0.322182472451, 0.366251107997, 0.442596965487, 0.540942153122, 0.641937521267, 0.845766110694", \
                        "0.0386682937982, 0.0456553098401, 0.0519976486687, 0.063330799853, 0.0764366105178, 0.0878931886436, 0.0982158472255, 0.107656046095, 0.129769944296, 0.148638202145, 0.165473355826, 0.180639819937, 0.215829516383, 0.24580972791, 0.29624881865, 0.351876180974, 0.399586947151, 0.48131570321, 0.57936016513, 0.680015871363, 0.883778670381", \
                        "0.03786348715, 0.0454870025113, 0.0523921896853, 0.0647599691582, 0.0790499557351, 0.0915917366668, 0.102845119369, 0.113160010506, 0.137251268696, 0.157925044365, 0.176248854396, 0.192820902507, 0.231182400288, 0.263825764646, 0.318742625561, 0.379004803724, 0.430312642916, 0.517550681332, 0.618618665629, 0.718783774242, 0.921849667677", \
                        "0.0363659588422, 0.0446017287681, 0.0521621081742, 0.0656127773153, 0.0811699891207, 0.094866103246, 0.107158043281, 0.118373975818, 0.144673044898, 0.167229211188, 0.187189672487, 0.205258562981, 0.247101719186, 0.282658492511, 0.342372218007, 0.407825241198, 0.463514819641, 0.558056061424, 0.666156670622, 0.765607534149, 0.965790638072", \
                        "0.0343969221057, 0.0432448996526, 0.0513576806898, 0.065836101053, 0.0826074559087, 0.0973369302386, 0.110609384605, 0.12272935896, 0.151079067195, 0.175403874615, 0.19694166014, 0.216405722651, 0.26148962174, 0.299776711452, 0.36403918451, 0.434421074158, 0.494245930186, 0.595653368932, 0.71071120718, 0.812472191197, 1.0097971119", \
                        "0.0293744005538, 0.0393589679665, 0.0484823630171, 0.0648020557733, 0.0837751508375, 0.100465971452, 0.1154949401, 0.129223900541, 0.161390564134, 0.188963266159, 0.213413771181, 0.235518881042, 0.286658886378, 0.330051462332, 0.402797127233, 0.482319811406, 0.549855861316, 0.664003379372, 0.791834878292, 0.902654542051, 1.0980177085", \
                        "0.0233256451082, 0.0342741425688, 0.0443068393356, 0.062288117801, 0.0832465388947, 0.10168203026, 0.118312031442, 0.133505121504, 0.169151918145, 0.199766442359, 0.226858785914, 0.251400150649, 0.308113584738, 0.356196378053, 0.436764226254, 0.524765973322, 0.599474059636, 0.725261363284, 0.864532952888, 0.98380129775, 1.18661030858", \
                        "0.0165193041574, 0.0283715567577, 0.0392359628307, 0.0587108604232, 0.0814464049755, 0.101462359302, 0.119571927793, 0.136129776649, 0.175010275408, 0.208380330827, 0.237968060255, 0.264747428726, 0.326652431944, 0.379145020224, 0.467035949698, 0.562968526484, 0.644406987216, 0.78104881986, 0.931117714378, 1.05893222118, 1.2752910117");
                }
                fall_transition ("delay_template_18x21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.756900125, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2 ("0.0005, 0.0007087925, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00300779, 0.00356533, 0.0050541525, 0.006542975, 0.0080317975, 0.00952062, 0.013496265, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.096237225, 0.12458615, 0.181284");
                    values ("0.00496450517994, 0.00592844705128, 0.00691209492917, 0.00887988661744, 0.0115067167201, 0.0141372115515, 0.0167643140474, 0.019393821038, 0.0264109514352, 0.033423790258, 0.0404492330845, 0.0474602781264, 0.0661977644712, 0.0849438545789, 0.122412639152, 0.172465125906, 0.22247761417, 0.322572592413, 0.456167863684, 0.589890135536, 0.856936679894", \
                        "0.0070438253585, 0.0077976964306, 0.00845544001138, 0.00986616273095, 0.0120800069409, 0.0144365736474, 0.0168928666745, 0.0194246369137, 0.026403585554, 0.0334283450421, 0.0404473098757, 0.0474601399906, 0.0662055658156, 0.0849421429935, 0.122427930338, 0.172454915004, 0.222507711361, 0.322539346856, 0.456208402535, 0.589774049831, 0.857011703936", \
                        "0.00951822156041, 0.010487516997, 0.0113844729059, 0.0130132504901, 0.0149175676241, 0.0166998630139, 0.0187385869568, 0.0209120280615, 0.0271035429532, 0.0336653703568, 0.0404759719496, 0.0474569262519, 0.0662108124191, 0.084945753651, 0.122415609352, 0.172458840406, 0.222467950039, 0.322544858755, 0.456207763053, 0.589831612189, 0.857007693212", \
                        "0.0117791947594, 0.0129144976256, 0.0139561403484, 0.0158368184109, 0.0180666320829, 0.0200625606009, 0.0219079850354, 0.0236905525522, 0.0291023481831, 0.0350819332661, 0.041393176632, 0.0479424089222, 0.0662075771679, 0.0849454211849, 0.122429471596, 0.172451019748, 0.22248248355, 0.322558317725, 0.45615813045, 0.589854990832, 0.856889341868", \
                        "0.0164406563408, 0.0179127261714, 0.0192441056131, 0.0216423625633, 0.0244437400976, 0.0269533619881, 0.0292425780477, 0.0313679616427, 0.0364764628586, 0.0412536487889, 0.0464585351551, 0.0520983920145, 0.0683510659576, 0.0857127462574, 0.122409160601, 0.172699095823, 0.222718368631, 0.322551892345, 0.456224855172, 0.589888183381, 0.856923865777", \
                        "0.0205893686263, 0.0223625505994, 0.0239567599911, 0.0268073523981, 0.0301185584282, 0.0330440247062, 0.0357186810169, 0.0381836131409, 0.0440818724396, 0.04932968487, 0.0541174030777, 0.0588672226063, 0.0732218829182, 0.0891231410635, 0.123476408341, 0.171938125309, 0.222064014789, 0.322582363328, 0.456463932198, 0.590042555971, 0.856988288708", \
                        "0.0249874189952, 0.0270524787783, 0.0289238738222, 0.0322424658522, 0.0360713093397, 0.0394482082459, 0.0425099042747, 0.0453317732915, 0.052042537769, 0.0579557824338, 0.0633435892735, 0.0683046572342, 0.0810037350893, 0.0952697811943, 0.127166815546, 0.173283430321, 0.221903403381, 0.322563470598, 0.45673627131, 0.590400930828, 0.856957138752", \
                        "0.0290905937198, 0.0314308326674, 0.0335337846321, 0.0372766684653, 0.0415967246096, 0.0453689976592, 0.0488003519964, 0.0519417928895, 0.0594022847863, 0.0659684616484, 0.0718615249623, 0.0773216823742, 0.0903923763662, 0.103145546596, 0.132651356772, 0.176634052948, 0.223677386663, 0.322521957948, 0.456943044238, 0.590593967616, 0.857129117464", \
                        "0.0367496828512, 0.039562435911, 0.0420973437917, 0.0465608502685, 0.0517180720172, 0.0562399284243, 0.06029033336, 0.0640326800315, 0.072848820526, 0.0804966066619, 0.0874547528748, 0.0938028858644, 0.108853878632, 0.122030555778, 0.147504619514, 0.186218523297, 0.229832869307, 0.32377867804, 0.454854266102, 0.588968644766, 0.856797186321", \
                        "0.0449239634643, 0.0482159731499, 0.0511727919484, 0.056412316494, 0.0624063216176, 0.067673250775, 0.072401436123, 0.0766892206478, 0.0869383858268, 0.0957494420162, 0.103676714803, 0.11096920743, 0.128073058765, 0.142730175383, 0.170424046267, 0.204412974797, 0.243416433114, 0.330825923829, 0.455527604019, 0.586822872709, 0.856461348542", \
                        "0.0526288139068, 0.0563600993101, 0.0597279977832, 0.065651979648, 0.0724011169732, 0.0783312744238, 0.0836035321973, 0.0884928725451, 0.0998895512663, 0.109767254238, 0.118673673408, 0.126739378805, 0.145789441777, 0.162130679962, 0.191810197514, 0.22626028691, 0.261277898043, 0.341864303119, 0.460443315613, 0.58767200297, 0.855705804782", \
                        "0.0599808238848, 0.0641250912948, 0.0678558858092, 0.0744114019868, 0.0818791966988, 0.0884226017184, 0.0942535489069, 0.0995931354566, 0.112178971039, 0.122958811041, 0.132704972381, 0.141588409472, 0.162368952096, 0.18030602871, 0.211791151883, 0.248276282824, 0.282177896586, 0.355979587799, 0.468507066551, 0.591935642464, 0.85518559264", \
                        "0.0670341300424, 0.0715932858433, 0.0756703309267, 0.0828069573626, 0.0909391441418, 0.0979946072069, 0.104394902873, 0.110190626341, 0.123758598985, 0.135556095982, 0.146001130883, 0.155618420191, 0.178041418173, 0.197440482721, 0.230769637282, 0.269393637415, 0.304333696933, 0.372768426861, 0.479184526492, 0.598892052862, 0.857398619476", \
                        "0.0749073638776, 0.0798567666815, 0.0843357639048, 0.0920855905556, 0.100990308207, 0.108653180026, 0.115529599851, 0.121869500024, 0.136625352599, 0.149318378175, 0.160689036113, 0.170995496289, 0.195240113598, 0.216081678811, 0.251918848859, 0.292847509919, 0.329085446092, 0.394715677456, 0.49388341932, 0.609005556261, 0.86106150714", \
                        "0.0824941128569, 0.0878627156199, 0.0926474329067, 0.101084323614, 0.110632769052, 0.118954334707, 0.126338495403, 0.133105338603, 0.148950808587, 0.162503215252, 0.174710855389, 0.185762131199, 0.211604921534, 0.233947059689, 0.272130584303, 0.315232782686, 0.35295858526, 0.419426484736, 0.51182971202, 0.622138300005, 0.867748267299", \
                        "0.0970494052419, 0.103163365541, 0.108642579533, 0.118227919772, 0.129112199861, 0.138498317211, 0.146871104365, 0.154533406029, 0.172354037831, 0.18760891983, 0.20129643254, 0.213705219436, 0.24268127804, 0.267632666521, 0.310167316471, 0.357750861364, 0.399043723437, 0.471013160454, 0.559282687464, 0.659529197693, 0.888396031482", \
                        "0.110900913321, 0.117701715304, 0.12380456867, 0.134486060051, 0.14661247235, 0.157091286382, 0.166356341804, 0.174802354906, 0.194491106652, 0.211371752831, 0.226378072096, 0.240027108972, 0.271807627118, 0.299206540755, 0.345785669436, 0.397762875867, 0.442701812796, 0.520636737236, 0.613468317016, 0.705659236901, 0.916620634223", \
                        "0.124251309175, 0.131711216465, 0.13843166848, 0.150130277325, 0.163352720035, 0.174802192889, 0.184973782494, 0.194226117697, 0.215654306534, 0.234027592804, 0.25028211702, 0.265088211205, 0.299575150206, 0.329168059685, 0.379487361818, 0.435559555297, 0.483905411862, 0.567469438956, 0.665523626057, 0.756499538114, 0.950811309927");
                }
            }
        }
    }
}

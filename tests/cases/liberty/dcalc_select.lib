/* Planted two-way select for the OpenSTA lookup tests, in ns and pF */
library ("dcalc_select") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;

    lu_table_template ("grid_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }

    cell ("demo_select") {
        area : 10;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("Y") {
            direction : "output";
            function : "(A&!S) | (B&S)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("grid_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.031, 0.052, 0.144", "0.043, 0.066, 0.161", "0.087, 0.112, 0.213");
                }
                rise_transition ("grid_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.012, 0.041, 0.173", "0.025, 0.053, 0.182", "0.071, 0.094, 0.226");
                }
                cell_fall ("grid_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.027, 0.045, 0.121", "0.039, 0.058, 0.137", "0.081, 0.103, 0.188");
                }
                fall_transition ("grid_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.009, 0.032, 0.139", "0.021, 0.043, 0.148", "0.063, 0.082, 0.191");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("grid_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.033, 0.054, 0.147", "0.045, 0.068, 0.164", "0.089, 0.115, 0.217");
                }
                rise_transition ("grid_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.013, 0.042, 0.175", "0.026, 0.054, 0.184", "0.072, 0.096, 0.229");
                }
                cell_fall ("grid_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.028, 0.046, 0.123", "0.040, 0.059, 0.139", "0.083, 0.105, 0.191");
                }
                fall_transition ("grid_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.010, 0.033, 0.141", "0.022, 0.044, 0.150", "0.064, 0.084, 0.193");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("grid_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.041, 0.063, 0.158", "0.056, 0.079, 0.176", "0.104, 0.131, 0.236");
                }
                rise_transition ("grid_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.015, 0.046, 0.181", "0.029, 0.058, 0.192", "0.077, 0.101, 0.238");
                }
                cell_fall ("grid_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.036, 0.055, 0.134", "0.049, 0.070, 0.151", "0.095, 0.119, 0.207");
                }
                fall_transition ("grid_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.011, 0.036, 0.147", "0.024, 0.047, 0.157", "0.068, 0.089, 0.201");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("grid_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.062, 0.091, 0.205", "0.079, 0.110, 0.228", "0.141, 0.174, 0.297");
                }
                rise_transition ("grid_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.019, 0.057, 0.214", "0.035, 0.071, 0.226", "0.093, 0.122, 0.279");
                }
                cell_fall ("grid_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.054, 0.078, 0.176", "0.070, 0.096, 0.197", "0.126, 0.155, 0.262");
                }
                fall_transition ("grid_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.016, 0.049, 0.188", "0.031, 0.062, 0.199", "0.084, 0.111, 0.247");
                }
            }
        }
    }
}

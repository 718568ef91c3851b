/* The planted two-way select in ps and fF, every value scaled by 1000 */
library ("dcalc_select_ps") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, "ff");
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
            capacitance : 2;
        }
        pin ("B") {
            direction : "input";
            capacitance : 2;
        }
        pin ("S") {
            direction : "input";
            capacitance : 3;
        }
        pin ("Y") {
            direction : "output";
            function : "(A&!S) | (B&S)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("grid_3x3") {
                    index_1 ("10, 100, 500");
                    index_2 ("1, 10, 50");
                    values ("31, 52, 144", "43, 66, 161", "87, 112, 213");
                }
                rise_transition ("grid_3x3") {
                    index_1 ("10, 100, 500");
                    index_2 ("1, 10, 50");
                    values ("12, 41, 173", "25, 53, 182", "71, 94, 226");
                }
                cell_fall ("grid_3x3") {
                    index_1 ("10, 100, 500");
                    index_2 ("1, 10, 50");
                    values ("27, 45, 121", "39, 58, 137", "81, 103, 188");
                }
                fall_transition ("grid_3x3") {
                    index_1 ("10, 100, 500");
                    index_2 ("1, 10, 50");
                    values ("9, 32, 139", "21, 43, 148", "63, 82, 191");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("grid_3x3") {
                    index_1 ("10, 100, 500");
                    index_2 ("1, 10, 50");
                    values ("33, 54, 147", "45, 68, 164", "89, 115, 217");
                }
                rise_transition ("grid_3x3") {
                    index_1 ("10, 100, 500");
                    index_2 ("1, 10, 50");
                    values ("13, 42, 175", "26, 54, 184", "72, 96, 229");
                }
                cell_fall ("grid_3x3") {
                    index_1 ("10, 100, 500");
                    index_2 ("1, 10, 50");
                    values ("28, 46, 123", "40, 59, 139", "83, 105, 191");
                }
                fall_transition ("grid_3x3") {
                    index_1 ("10, 100, 500");
                    index_2 ("1, 10, 50");
                    values ("10, 33, 141", "22, 44, 150", "64, 84, 193");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("grid_3x3") {
                    index_1 ("10, 100, 500");
                    index_2 ("1, 10, 50");
                    values ("41, 63, 158", "56, 79, 176", "104, 131, 236");
                }
                rise_transition ("grid_3x3") {
                    index_1 ("10, 100, 500");
                    index_2 ("1, 10, 50");
                    values ("15, 46, 181", "29, 58, 192", "77, 101, 238");
                }
                cell_fall ("grid_3x3") {
                    index_1 ("10, 100, 500");
                    index_2 ("1, 10, 50");
                    values ("36, 55, 134", "49, 70, 151", "95, 119, 207");
                }
                fall_transition ("grid_3x3") {
                    index_1 ("10, 100, 500");
                    index_2 ("1, 10, 50");
                    values ("11, 36, 147", "24, 47, 157", "68, 89, 201");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("grid_3x3") {
                    index_1 ("10, 100, 500");
                    index_2 ("1, 10, 50");
                    values ("62, 91, 205", "79, 110, 228", "141, 174, 297");
                }
                rise_transition ("grid_3x3") {
                    index_1 ("10, 100, 500");
                    index_2 ("1, 10, 50");
                    values ("19, 57, 214", "35, 71, 226", "93, 122, 279");
                }
                cell_fall ("grid_3x3") {
                    index_1 ("10, 100, 500");
                    index_2 ("1, 10, 50");
                    values ("54, 78, 176", "70, 96, 197", "126, 155, 262");
                }
                fall_transition ("grid_3x3") {
                    index_1 ("10, 100, 500");
                    index_2 ("1, 10, 50");
                    values ("16, 49, 188", "31, 62, 199", "84, 111, 247");
                }
            }
        }
    }
}

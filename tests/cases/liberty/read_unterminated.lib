/* Planted for the read check: the library group is never closed */
library ("read_unterminated") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, "pf");

    lu_table_template ("grid_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }

    cell ("demo_buffer") {
        area : 5;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("grid_2x3") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.041, 0.066, 0.171", "0.093, 0.121, 0.229");
                }
                rise_transition ("grid_2x3") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.014, 0.052, 0.197", "0.083, 0.106, 0.248");
                }
                cell_fall ("grid_2x3") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.037, 0.058, 0.149", "0.088, 0.112, 0.204");
                }
                fall_transition ("grid_2x3") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.011, 0.043, 0.166", "0.074, 0.095, 0.213");
                }
            }
        }
    }

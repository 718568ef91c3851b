/* Cells for the table index reader, in ps and fF units */
library ("index_cases") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    capacitive_load_unit (1, "ff");

    cell ("demo_rise_after_fall") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_fall ("t") {
                    index_1 ("10, 20");
                    index_2 ("1, 2, 4");
                    values ("1, 2, 3", "4, 5, 6");
                }
                cell_rise ("t") {
                    index_1 ("15, 30, 60");
                    index_2 ("0.5, 3");
                    values ("1, 2", "3, 4", "5, 6");
                }
            }
        }
    }

    cell ("demo_fall_only") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_fall ("t") {
                    index_1 ("10, 20");
                    index_2 ("1, 2, 4");
                    values ("1, 2, 3", "4, 5, 6");
                }
            }
        }
    }

    cell ("demo_a_then_b") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_fall ("t") {
                    index_1 ("5, 6");
                    index_2 ("7, 8");
                    values ("1, 2", "3, 4");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("t") {
                    index_1 ("40, 80");
                    index_2 ("2, 8");
                    values ("1, 2", "3, 4");
                }
            }
            timing () {
                related_pin : "C";
                cell_rise ("t") {
                    index_1 ("50, 90");
                    index_2 ("3, 9");
                    values ("1, 2", "3, 4");
                }
            }
        }
    }

    cell ("demo_c_then_b") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "C";
                cell_rise ("t") {
                    index_1 ("50, 90");
                    index_2 ("3, 9");
                    values ("1, 2", "3, 4");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("t") {
                    index_1 ("40, 80");
                    index_2 ("2, 8");
                    values ("1, 2", "3, 4");
                }
            }
        }
    }

    cell ("demo_no_index_2") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("t") {
                    index_1 ("10, 20");
                    values ("1, 2", "3, 4");
                }
            }
        }
    }

    cell ("demo_falling_index") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("t") {
                    index_1 ("20, 10");
                    index_2 ("1, 2");
                    values ("1, 2", "3, 4");
                }
            }
        }
    }

    cell ("demo_no_timing") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
}

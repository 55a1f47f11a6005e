/* tables for the lookup tests: no two entries of a cell of the grid are equal */
library ("lookup") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("transition_by_load") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3");
    }
    lu_table_template ("load_by_transition") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4");
    }
    lu_table_template ("by_transition") {
        variable_1 : "input_net_transition";
        index_1("1, 2, 3");
    }
    power_lut_template ("power_by_transition") {
        variable_1 : "input_transition_time";
        index_1("0.1, 0.2, 0.4");
    }
    cell ("one") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("power_by_transition") {
                    values("1.0, 3.0, 4.0");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("transition_by_load") {
                    index_1("0.1, 0.2, 0.4, 0.8");
                    index_2("0.001, 0.003, 0.009");
                    values("1.0, 2.0, 5.0", \
                        "1.5, 3.1, 7.2", \
                        "2.6, 4.9, 11.3", \
                        "4.1, 8.0, 17.9");
                }
                cell_fall ("load_by_transition") {
                    index_1("0.001, 0.003, 0.009");
                    index_2("0.1, 0.2, 0.4, 0.8");
                    values("1.0, 1.5, 2.6, 4.1", \
                        "2.0, 3.1, 4.9, 8.0", \
                        "5.0, 7.2, 11.3, 17.9");
                }
                rise_transition ("by_transition") {
                    index_1("0.1, 0.2, 0.4");
                    values("1.0, 3.0, 4.0");
                }
                fall_transition ("scalar") {
                    values("0.25");
                }
            }
        }
    }
}

/* small.lib with index_2 of template del_1_2_2 starting at 0 */
library ("small") {
    define(sim_opt, timing, string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    default_wire_load_mode : top;
    nom_voltage : 1.8000000000;
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("0, 2");
    }
    cell ("one") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.02, 0.05", \
                        "0.03, 0.07");
                }
            }
        }
    }
    cell ("two") {
        area : 5.0
        comment : "a } brace in a string";
    }
}

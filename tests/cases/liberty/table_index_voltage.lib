/* a dc_current table of a noise stage, whose voltage indices run below 0 as in the kit's ccsnoise libraries */
library ("small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    lu_table_template ("ccsn_dc") {
        variable_1 : "input_voltage";
        variable_2 : "output_voltage";
    }
    cell ("inv_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
            ccsn_first_stage () {
                is_needed : "true";
                is_inverting : "true";
                dc_current ("ccsn_dc") {
                    index_1("-1.8, 0, 1.8");
                    index_2("-1.8, 0");
                    values("0.1, 0.2", \
                        "0.3, 0.4", \
                        "0.5, 0.6");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}

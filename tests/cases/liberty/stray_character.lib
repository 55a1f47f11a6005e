/* stray_character_fit.lib with @ alone on a line of pin A */
library ("small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    cell ("inv_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            @
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}

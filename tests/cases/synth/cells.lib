library (synth_case) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    lu_table_template (grid) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.1, 0.9");
        index_2 ("0.001, 0.1");
    }
    cell (sky130_fd_sc_hd__inv_1) {
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (grid) {
                    values ("0.17, 0.17", "0.17, 0.17");
                }
                cell_fall (grid) {
                    values ("0.07, 0.07", "0.07, 0.07");
                }
            }
        }
    }
    cell (sky130_fd_sc_hd__nand2_1) {
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (B) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (grid) {
                    values ("0.09, 0.09", "0.09, 0.09");
                }
                cell_fall (grid) {
                    values ("0.085, 0.085", "0.085, 0.085");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (grid) {
                    values ("0.09, 0.09", "0.09, 0.09");
                }
                cell_fall (grid) {
                    values ("0.085, 0.085", "0.085, 0.085");
                }
            }
        }
    }
    cell (sky130_fd_sc_hd__xnor2_1) {
        pin (A) {
            direction : input;
            capacitance : 0.004;
        }
        pin (B) {
            direction : input;
            capacitance : 0.004;
        }
        pin (Y) {
            direction : output;
            function : "(!A&!B) | (A&B)";
        }
    }
    cell (sky130_fd_sc_hd__fa_2) {
        pin (A) {
            direction : input;
            capacitance : 0.004;
        }
        pin (B) {
            direction : input;
            capacitance : 0.004;
        }
        pin (CIN) {
            direction : input;
            capacitance : 0.004;
        }
        pin (COUT) {
            direction : output;
            function : "(A&B) | (A&CIN) | (B&CIN)";
        }
        pin (SUM) {
            direction : output;
            function : "(A^B^CIN)";
        }
    }
}

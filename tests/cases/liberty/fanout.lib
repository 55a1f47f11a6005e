/* tables for the fanout tests: every table is affine in transition and load, so that
   interpolation is exact and each figure has a hand value */
library ("fanout") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("tl") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.2");
        index_2("0.001, 0.01");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0012;
            rise_capacitance : 0.001;
            fall_capacitance : 0.0015;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("tl") {
                    index_1("0.01, 0.2");
                    index_2("0.001, 0.01");
                    values("0.042, 0.114", \
                        "0.118, 0.19");
                }
                cell_fall ("tl") {
                    index_1("0.01, 0.2");
                    index_2("0.001, 0.01");
                    values("0.029, 0.083", \
                        "0.086, 0.14");
                }
                rise_transition ("tl") {
                    index_1("0.01, 0.2");
                    index_2("0.001, 0.01");
                    values("0.035, 0.125", \
                        "0.13, 0.22");
                }
                fall_transition ("tl") {
                    index_1("0.01, 0.2");
                    index_2("0.001, 0.01");
                    values("0.0175, 0.0625", \
                        "0.065, 0.11");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("tl") {
                    index_1("0.01, 0.2");
                    index_2("0.001, 0.01");
                    values("0.065, 0.155", \
                        "0.16, 0.25");
                }
                cell_fall ("tl") {
                    index_1("0.01, 0.2");
                    index_2("0.001, 0.01");
                    values("0.064, 0.154", \
                        "0.159, 0.249");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("tl") {
                    index_1("0.01, 0.2");
                    index_2("0.001, 0.01");
                    values("0.075, 0.165", \
                        "0.17, 0.26");
                }
                cell_fall ("tl") {
                    index_1("0.01, 0.2");
                    index_2("0.001, 0.01");
                    values("0.039, 0.093", \
                        "0.096, 0.15");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.003;
            rise_capacitance : 0.003;
            fall_capacitance : 0.003;
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("tl") {
                    index_1("0.01, 0.2");
                    index_2("0.001, 0.01");
                    values("0.047, 0.092", \
                        "0.085, 0.13");
                }
                cell_fall ("tl") {
                    index_1("0.01, 0.2");
                    index_2("0.001, 0.01");
                    values("0.057, 0.102", \
                        "0.095, 0.14");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("tl") {
                    index_1("0.01, 0.2");
                    index_2("0.001, 0.01");
                    values("0.206, 0.251", \
                        "0.225, 0.27");
                }
                cell_fall ("tl") {
                    index_1("0.01, 0.2");
                    index_2("0.001, 0.01");
                    values("0.106, 0.151", \
                        "0.125, 0.17");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("tl") {
                    index_1("0.01, 0.2");
                    index_2("0.001, 0.01");
                    values("5.002, 5.011", \
                        "5.021, 5.03");
                }
                cell_fall ("tl") {
                    index_1("0.01, 0.2");
                    index_2("0.001, 0.01");
                    values("5.002, 5.011", \
                        "5.021, 5.03");
                }
            }
        }
    }
}

/* elasticdelay test case: correlation_tiny.lib with its rise_transition table
   removed.  No value here comes from a kit. */
library ("correlation_tiny") {
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("t2x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.1, 0.2");
        index_2("0.01, 0.02, 0.04");
    }
    cell ("other_cell") {
        area : 1.0;
    }
    cell ("sky130_fd_sc_hd__inv_2") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("t2x3") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.11, 0.12, 0.14", "-0.01, 0.22, 0.24");
                }
                cell_rise ("t2x3") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.31, 0.32, 0.34", "0.41, 0.42, 0.44");
                }
                fall_transition ("t2x3") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.51, 0.52, 0.54", "0.61, 0.62, 0.64");
                }
            }
        }
    }
}

/* A kit header with three cells on a 3 by 3 grid. The buf_1 tables
   disagree on the load index on purpose. */
library ("kit_small") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    default_max_transition : 1.5000000000;
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.02, 0.05, 0.30", \
                        "0.04, 0.08, 0.34", \
                        "0.10, 0.20, 0.60");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.03, 0.09, 0.60", \
                        "0.06, 0.12, 0.65", \
                        "0.20, 0.30, 0.90");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0600000000");
                    values("0.07, 0.10, 0.35", \
                        "0.09, 0.13, 0.39", \
                        "0.15, 0.25, 0.65");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.08, 0.14, 0.65", \
                        "0.11, 0.17, 0.70", \
                        "0.25, 0.35, 0.95");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_2") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.08, 0.14, 0.65", \
                        "0.11, 0.17, 0.70", \
                        "0.25, 0.35, 0.95");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.07, 0.10, 0.35", \
                        "0.09, 0.13, 0.39", \
                        "0.15, 0.25, 0.65");
                }
            }
        }
    }
}

library ("logic_cases") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__inv_1") {
        cell_leakage_power : 0.0050000000;
        pin ("A") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0040000000, 0.0040000000", \
                        "0.0040000000, 0.0040000000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0100000000, 0.0100000000", \
                        "0.0100000000, 0.0100000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        cell_leakage_power : 0.0120000000;
        pin ("CLK") {
            capacitance : 0.0017000000;
            clock : "true";
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    values("0.0100000000, 0.0100000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    values("0.0200000000, 0.0200000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0018000000;
            clock : "false";
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0100000000, 0.0100000000", \
                        "0.0100000000, 0.0100000000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1800000000");
                    values("0.0300000000, 0.0300000000", \
                        "0.0300000000, 0.0300000000");
                }
            }
            internal_power () {
                fall_power ("scalar") {
                    values("0.0500000000");
                }
                related_pin : "RESET_B";
                rise_power ("scalar") {
                    values("0.0500000000");
                }
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0032000000;
            clock : "false";
            direction : "input";
        }
    }
}

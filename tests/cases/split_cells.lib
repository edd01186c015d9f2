library ("split_cells") {
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
            timing () {
                related_pin : "A";
                capacitance : 9.9;
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") {
            capacitance : 0.0018;
            clock : "true";
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
        }
    }
}

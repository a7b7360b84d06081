library ("sky130_fd_sc_hd__synthetic") {
    capacitive_load_unit (1, pf);
    cell ("inv_a") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
        }
    }
    cell ("inv_b") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
        }
    }
}

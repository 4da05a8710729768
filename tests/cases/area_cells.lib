library ("small") {
    area_unit : "1um2";
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 0.0104575000;
        }
        area : 3.7536;
        pin ("A") {
            capacitance : 0.0024;
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
    }
}

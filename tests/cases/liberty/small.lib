library ("small_case") {
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 0.5;
            when : "A";
        }
        cell_leakage_power : 0.0025;
        area : 3.75;
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.0;
        cell_leakage_power : 0.0100;
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.75;
    }
}

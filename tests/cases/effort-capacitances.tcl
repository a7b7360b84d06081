# pin capacitances in pF, copied from the Liberty file that `whet anchor tt_025C_1v80` wrote at revision f7ed30e
set capacitances {
    sky130_fd_sc_hd__inv_1 {A 0.00205505}
    sky130_fd_sc_hd__inv_2 {A 0.004111769444}
    sky130_fd_sc_hd__inv_4 {A 0.008227527778}
    sky130_fd_sc_hd__inv_6 {A 0.01233538889}
    sky130_fd_sc_hd__inv_8 {A 0.01645363889}
    sky130_fd_sc_hd__nand3_1 {A 0.00204825 B 0.002002208333 C 0.0020015}
}

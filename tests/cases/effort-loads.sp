* sky130_fd_sc_hd__inv_4 at two capacitor loads and sky130_fd_sc_hd__nand3_1 driving an inv_4, one input edge a run
.lib {MODELS} tt
.include {NETLIST}
.param vdd=1.8
.temp 25

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* one ramp drives every circuit
va a vgnd pwl(0 0 100p 0 {EDGE_END} 1.8)

* inv_4, one copy per load
xlow a vgnd vgnd vpwr vpwr ylow sky130_fd_sc_hd__inv_4
clow ylow vgnd {LOW_LOAD}
xhigh a vgnd vgnd vpwr vpwr yhigh sky130_fd_sc_hd__inv_4
chigh yhigh vgnd {HIGH_LOAD}

* nand3_1 from A with B and C high, its load a gate whose own output carries a capacitor
xnand a vpwr vpwr vgnd vgnd vpwr vpwr ynand sky130_fd_sc_hd__nand3_1
xgate ynand vgnd vgnd vpwr vpwr zgate sky130_fd_sc_hd__inv_4
cgate zgate vgnd {GATE_LOAD}

.control
set num_threads=1
save v(a) v(ylow) v(yhigh) v(ynand)

* rising input, falling outputs
tran 0.1p {STOP}
meas tran input_mid when v(a)=0.9 rise=1
meas tran low_mid when v(ylow)=0.9 fall=1
meas tran high_mid when v(yhigh)=0.9 fall=1
meas tran nand_mid when v(ynand)=0.9 fall=1
let inv_fall_low = low_mid - input_mid
let inv_fall_high = high_mid - input_mid
let nand_fall = nand_mid - input_mid
print inv_fall_low inv_fall_high nand_fall
destroy all

* falling input, rising outputs
alter @va[pwl] = [ 0 1.8 100p 1.8 {EDGE_END} 0 ]
tran 0.1p {STOP}
meas tran input_mid when v(a)=0.9 fall=1
meas tran low_mid when v(ylow)=0.9 rise=1
meas tran high_mid when v(yhigh)=0.9 rise=1
meas tran nand_mid when v(ynand)=0.9 rise=1
let inv_rise_low = low_mid - input_mid
let inv_rise_high = high_mid - input_mid
let nand_rise = nand_mid - input_mid
print inv_rise_low inv_rise_high nand_rise
.endc
.end

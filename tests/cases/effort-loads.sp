* sky130_fd_sc_hd__inv_4 at two capacitor loads, sky130_fd_sc_hd__nand3_1 driving an inv_4 and inv_1 at four times its input capacitance, one input edge a run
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

* inv_1 at four times its own input capacitance, whose output slew is the FO4 slew
xfo4 a vgnd vgnd vpwr vpwr yfo4 sky130_fd_sc_hd__inv_1
cfo4 yfo4 vgnd {FO4_LOAD}

.control
set num_threads=1
save v(a) v(ylow) v(yhigh) v(ynand) v(yfo4)

* rising input, falling outputs
tran 0.1p {STOP}
meas tran input_mid when v(a)=0.9 rise=1
meas tran low_mid when v(ylow)=0.9 fall=1
meas tran high_mid when v(yhigh)=0.9 fall=1
meas tran nand_mid when v(ynand)=0.9 fall=1
let inv_fall_low = low_mid - input_mid
let inv_fall_high = high_mid - input_mid
let nand_fall = nand_mid - input_mid
meas tran fo4_upper when v(yfo4)=1.44 fall=1
meas tran fo4_lower when v(yfo4)=0.36 fall=1
let fo4_fall = fo4_lower - fo4_upper
print inv_fall_low inv_fall_high nand_fall fo4_fall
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
meas tran fo4_lower when v(yfo4)=0.36 rise=1
meas tran fo4_upper when v(yfo4)=1.44 rise=1
let fo4_rise = fo4_upper - fo4_lower
print inv_rise_low inv_rise_high nand_rise fo4_rise
.endc
.end

* sky130_fd_sc_hd__inv_4 at tt_025C_1v80 at seven capacitor loads, those of the effort fit's h, one input edge a run
.lib {MODELS} tt
.include {NETLIST}
.param vdd=1.8
.temp 25

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* one ramp drives every copy
va a vgnd pwl(0 0 100p 0 {EDGE_END} 1.8)

* inv_4, one copy per load
x1 a vgnd vgnd vpwr vpwr y1 sky130_fd_sc_hd__inv_4
c1 y1 vgnd {LOAD_1}
x2 a vgnd vgnd vpwr vpwr y2 sky130_fd_sc_hd__inv_4
c2 y2 vgnd {LOAD_2}
x3 a vgnd vgnd vpwr vpwr y3 sky130_fd_sc_hd__inv_4
c3 y3 vgnd {LOAD_3}
x4 a vgnd vgnd vpwr vpwr y4 sky130_fd_sc_hd__inv_4
c4 y4 vgnd {LOAD_4}
x5 a vgnd vgnd vpwr vpwr y5 sky130_fd_sc_hd__inv_4
c5 y5 vgnd {LOAD_5}
x6 a vgnd vgnd vpwr vpwr y6 sky130_fd_sc_hd__inv_4
c6 y6 vgnd {LOAD_6}
x7 a vgnd vgnd vpwr vpwr y7 sky130_fd_sc_hd__inv_4
c7 y7 vgnd {LOAD_7}

.control
set num_threads=1
save v(a) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7)

* rising input, falling outputs
tran 0.1p {STOP}
meas tran input_mid when v(a)=0.9 rise=1
meas tran mid1 when v(y1)=0.9 fall=1
meas tran mid2 when v(y2)=0.9 fall=1
meas tran mid3 when v(y3)=0.9 fall=1
meas tran mid4 when v(y4)=0.9 fall=1
meas tran mid5 when v(y5)=0.9 fall=1
meas tran mid6 when v(y6)=0.9 fall=1
meas tran mid7 when v(y7)=0.9 fall=1
let fall_1 = mid1 - input_mid
let fall_2 = mid2 - input_mid
let fall_3 = mid3 - input_mid
let fall_4 = mid4 - input_mid
let fall_5 = mid5 - input_mid
let fall_6 = mid6 - input_mid
let fall_7 = mid7 - input_mid
print fall_1 fall_2 fall_3 fall_4 fall_5 fall_6 fall_7
destroy all

* falling input, rising outputs
alter @va[pwl] = [ 0 1.8 100p 1.8 {EDGE_END} 0 ]
tran 0.1p {STOP}
meas tran input_mid when v(a)=0.9 fall=1
meas tran mid1 when v(y1)=0.9 rise=1
meas tran mid2 when v(y2)=0.9 rise=1
meas tran mid3 when v(y3)=0.9 rise=1
meas tran mid4 when v(y4)=0.9 rise=1
meas tran mid5 when v(y5)=0.9 rise=1
meas tran mid6 when v(y6)=0.9 rise=1
meas tran mid7 when v(y7)=0.9 rise=1
let rise_1 = mid1 - input_mid
let rise_2 = mid2 - input_mid
let rise_3 = mid3 - input_mid
let rise_4 = mid4 - input_mid
let rise_5 = mid5 - input_mid
let rise_6 = mid6 - input_mid
let rise_7 = mid7 - input_mid
print rise_1 rise_2 rise_3 rise_4 rise_5 rise_6 rise_7
.endc
.end

* sky130_fd_sc_hd__inv_4 at sf_025C_1v80 at a capacitor load past the effort fit's range, one inside it and one beside h = 1, one input edge a run
.lib {MODELS} sf
.include {NETLIST}
.param vdd=1.8
.temp 25

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* one ramp drives both copies
va a vgnd pwl(0 0 100p 0 {EDGE_END} 1.8)

* inv_4, one copy per load
xpast a vgnd vgnd vpwr vpwr ypast sky130_fd_sc_hd__inv_4
cpast ypast vgnd {PAST_LOAD}
xinside a vgnd vgnd vpwr vpwr yinside sky130_fd_sc_hd__inv_4
cinside yinside vgnd {INSIDE_LOAD}
xnear a vgnd vgnd vpwr vpwr ynear sky130_fd_sc_hd__inv_4
cnear ynear vgnd {NEAR_LOAD}

.control
set num_threads=1
save v(a) v(ypast) v(yinside) v(ynear)

* rising input, falling outputs
tran 0.1p {STOP}
meas tran input_mid when v(a)=0.9 rise=1
meas tran past_mid when v(ypast)=0.9 fall=1
meas tran inside_mid when v(yinside)=0.9 fall=1
meas tran near_mid when v(ynear)=0.9 fall=1
let past_fall = past_mid - input_mid
let inside_fall = inside_mid - input_mid
let near_fall = near_mid - input_mid
print past_fall inside_fall near_fall
destroy all

* falling input, rising outputs
alter @va[pwl] = [ 0 1.8 100p 1.8 {EDGE_END} 0 ]
tran 0.1p {STOP}
meas tran input_mid when v(a)=0.9 fall=1
meas tran past_mid when v(ypast)=0.9 rise=1
meas tran inside_mid when v(yinside)=0.9 rise=1
meas tran near_mid when v(ynear)=0.9 rise=1
let past_rise = past_mid - input_mid
let inside_rise = inside_mid - input_mid
let near_rise = near_mid - input_mid
print past_rise inside_rise near_rise
.endc
.end

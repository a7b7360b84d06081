* second simulation of sky130_fd_sc_hd__xnor2_1, A to Y with B high, where Y follows A
* (the positive_unate group), one edge a run, each from its operating point
.lib {MODELS} tt
.include {NETLIST}
.param vdd=1.8 load={LOAD}
.temp 25

vpwr vpwr 0 {vdd}
va a 0 pwl(0 0 100p 0 {EDGE_END} 1.8)
vb b 0 1.8
xdut a b 0 0 vpwr vpwr y sky130_fd_sc_hd__xnor2_1
cload y 0 {load}

.control
set num_threads=1
save v(a) v(y)

* rising input, rising output
tran 0.1p {STOP}
meas tran input_mid when v(a)=0.9 rise=1
meas tran output_mid when v(y)=0.9 rise=1
meas tran output_low when v(y)=0.36 rise=1
meas tran output_high when v(y)=1.44 rise=1
let rise_delay = output_mid - input_mid
let rise_slew = output_high - output_low
print rise_delay rise_slew
destroy all

* falling input, falling output
alter @va[pwl] = [ 0 1.8 100p 1.8 {EDGE_END} 0 ]
tran 0.1p {STOP}
meas tran input_mid when v(a)=0.9 fall=1
meas tran output_mid when v(y)=0.9 fall=1
meas tran output_high when v(y)=1.44 fall=1
meas tran output_low when v(y)=0.36 fall=1
let fall_delay = output_mid - input_mid
let fall_slew = output_low - output_high
print fall_delay fall_slew
.endc
.end

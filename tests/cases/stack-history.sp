* sky130_fd_sc_hd__a221oi_1, A1 falling from its operating point with A2 and B1 high
.lib {MODELS} tt
.include {NETLIST}
.param vdd=1.8 load={LOAD}
.temp 25

vpwr vpwr 0 {vdd}
va1 a1 0 pwl(0 1.8 100p 1.8 {EDGE_END} 0)
va2 a2 0 1.8
vb1 b1 0 1.8
vb2 b2 0 0
vc1 c1 0 0
xdut a1 a2 b1 b2 c1 0 0 vpwr vpwr y sky130_fd_sc_hd__a221oi_1
cload y 0 {load}

.control
set num_threads=1
save v(a1) v(y)
tran 0.1p {STOP}
meas tran input_mid when v(a1)=0.9 fall=1
meas tran output_mid when v(y)=0.9 rise=1
let rise_delay = output_mid - input_mid
print rise_delay
.endc
.end

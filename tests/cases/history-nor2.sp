* sky130_fd_sc_hd__nor2_4 A to Y with B low: both input edges in one transient, then each edge from its operating point
.lib {MODELS} tt
.include {NETLIST}
.param vdd=1.8 load={LOAD} ramp={RAMP}
.param first=0 second=1 third=0 again=1n
.temp 25

* supplies
vpwr vpwr 0 {vdd}

* inputs
vb b 0 0
va a 0 pwl(0 {first*vdd} 100p {first*vdd} {100p+ramp} {second*vdd} {again} {second*vdd} {again+ramp} {third*vdd})

* device under test; a_27_297# joins the pull-up stack's two pfets
xdut a b 0 0 vpwr vpwr y sky130_fd_sc_hd__nor2_4
cload y 0 {load}

.control
set num_threads=1
save v(a) v(y) i(va) v(xdut.a_27_297#)

* rising then falling input, the falling edge 1 ns after the first
tran 0.1p 2n
meas tran held find v(xdut.a_27_297#) at=1n
meas tran both_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1

* falling input from the operating point with A high
alterparam first=1
alterparam second=0
alterparam third=0
reset
op
let dc_node = v(xdut.a_27_297#)
echo "dc_node = $&dc_node"
tran 0.1p 1n
meas tran single_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran charge_fall integ i(va) from=0 to=1n

* rising input from the operating point with A low
alterparam first=0
alterparam second=1
alterparam third=1
reset
tran 0.1p 1n
meas tran charge_rise integ i(va) from=0 to=1n
.endc
.end

* sky130_fd_sc_hd__inv_1 with its input at a rail and its output driven by a triangle
.lib {MODELS} tt
.include {NETLIST}
.param vdd=1.8 ramp=50p
.temp 25

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* input at a rail, output up and back down in one ramp each
va a vgnd dc 0
vforce y vgnd pwl(0 0 {ramp} 0 {2*ramp} {vdd} {3*ramp} 0 {4*ramp} 0)

* device under test
xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save i(vforce)

* the source current is positive into its plus node, so the charge sent out on a ramp is
* minus its integral; the current through the on transistor is the same on both ramps
* and drops out of the difference
let level = 0
let bias = 0
while level < 2
  let bias = level * 1.8
  alter va dc = $&bias
  tran 0.01p 200p
  meas tran q_up integ i(vforce) from=50p to=100p
  meas tran q_down integ i(vforce) from=100p to=150p
  let cpar = (q_down - q_up) / (2 * 1.8)
  echo "cpar:$&level = $&cpar"
  destroy all
  let level = level + 1
end
.endc
.end

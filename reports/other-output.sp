* fa_2 delays against the load on the other output
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param cc=100f cs=0
vpwr vpwr 0 1.8
vgnd vgnd 0 0
va a 0 pwl(0 0 50p 0 150p 1.8)
vb b 0 0
vcin cin 0 1.8
xdut a b cin vgnd vgnd vpwr vpwr cout sum sky130_fd_sc_hd__fa_2
ccout cout 0 {cc}
csum sum 0 {cs}
.control
set num_threads=1
foreach cs 0 1e-15 10e-15 100e-15
  alterparam cs = $cs
  foreach cc 4e-15 100e-15
    alterparam cc = $cc
    reset
    tran 1p 3n
    meas tran dc trig v(a) val=0.9 rise=1 targ v(cout) val=0.9 rise=1
    meas tran ds trig v(a) val=0.9 rise=1 targ v(sum) val=0.9 fall=1
    echo "sum load $cs cout load $cc: A to COUT rise $&dc, A to SUM fall $&ds"
    destroy all
  end
end
.endc
.end

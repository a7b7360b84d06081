* stand-in cells for the small-signal pass, linear so each capacitance is known by hand

* 2 fF on the input and 3 fF on the output
.subckt whet_capacitor A VGND VNB VPB VPWR Y
cin A VGND 2f
cout Y VGND 3f
.ends

* the same with 1 fF from input to output, so cin is 2 + (1 * 3) / (1 + 3) = 2.75 fF
* with the output free and C_par is 3 + 1 = 4 fF with the input held
.subckt whet_bridge A VGND VNB VPB VPWR Y
cin A VGND 2f
cout Y VGND 3f
cbridge A Y 1f
.ends

* an inductive input, whose capacitance comes out negative
.subckt whet_inductor A VGND VNB VPB VPWR Y
rseries A mid 1k
lshunt mid VGND 1m
cout Y VGND 3f
.ends

* a second source across the input, so no operating point can be found
.subckt whet_clamp A VGND VNB VPB VPWR Y
vclamp A VGND dc 0.5
cout Y VGND 3f
.ends

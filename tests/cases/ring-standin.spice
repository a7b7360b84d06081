* stand-in ring stages: a steep behavioural inverter between two output levels, given as
* fractions of the supply, behind 10 kohm and 2 fF

.subckt whet_ring_stage A VGND VNB VPB VPWR Y low=0 high=1 gain=40
bdrive drive VGND v = v(VPWR) * (low + (high - low) * 0.5 * (1 - tanh(gain * (v(A) / v(VPWR) - 0.5))))
rdelay drive Y 10k
cdelay Y VGND 2f
.ends

* full swing
.subckt whet_ring_full A VGND VNB VPB VPWR Y
xstage A VGND VNB VPB VPWR Y whet_ring_stage low=0 high=1
.ends

* levels 8% of the supply inside each rail, so within the 10% of a rail-to-rail swing
.subckt whet_ring_inside A VGND VNB VPB VPWR Y
xstage A VGND VNB VPB VPWR Y whet_ring_stage low=0.08 high=0.92
.ends

* levels 12% of the supply inside each rail, just short of a rail-to-rail swing
.subckt whet_ring_short A VGND VNB VPB VPWR Y
xstage A VGND VNB VPB VPWR Y whet_ring_stage low=0.12 high=0.88
.ends

* a gain of 0.125 at mid-supply, so a ring settles at its midpoint and never swings
.subckt whet_ring_flat A VGND VNB VPB VPWR Y
xstage A VGND VNB VPB VPWR Y whet_ring_stage low=0 high=1 gain=0.5
.ends

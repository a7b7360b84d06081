* whet inv_1 devices in saturation {CORNER}
.lib {MODELS} {PROCESS}
.param vdd={VDD}
.temp {TEMP}

* nfet of inv_1, source and body at ground
vdn dn 0 {vdd}
vgn gn 0 0
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u

* pfet of inv_1, source and body at the supply
vpwr vpwr 0 {vdd}
vdp dp 0 0
vgp gp 0 {vdd}
xp dp gp vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u

.control
set num_threads=1
let current = 0
foreach drain {DRAINS}
  alter vdn dc = $drain
  alter vdp dc = {VDD} - $drain
  foreach gate {GATES}
    alter vgn dc = $gate
    alter vgp dc = {VDD} - $gate
    op
    let current = -i(vdn)
    echo "id_n:$drain:$gate = $&current"
    let current = i(vdp)
    echo "id_p:$drain:$gate = $&current"
    destroy all
  end
end
.endc
.end

* whet ring deck {CELL} {CORNER}
.lib {MODELS} {PROCESS}
.include {NETLIST}
.param vdd={VDD}
.temp {TEMP}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* rings, each stage driving the next stage's input alone
{RINGS}

* one node of each ring held low for the operating point and released at t = 0
{CONDITIONS}
.end

* whet arc deck {CELL} {CORNER}
.lib {MODELS} {PROCESS}
.include {NETLIST}
.param vdd={VDD} slew=100p ramp='slew*{RAMP}' t1=50p t2=1n tstop=2n
{LEVELS}
{LOADS}
.temp {TEMP}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* inputs, each a ramp pair between its two levels
{SOURCES}

* device under test
xdut {PINS} {CELL}
{CAPACITORS}
.end

* whet arc deck {CELL} {CORNER}
.lib {MODELS} {PROCESS}
.include {NETLIST}
.param vdd={VDD} slew=100p ramp='slew*{RAMP}' t1=50p
{LEVELS}
{LOADS}
{RESISTANCES}
.temp {TEMP}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* inputs, each at its start level for the operating point and then one ramp to its end level
{SOURCES}

* device under test
xdut {PINS} {CELL}
{CAPACITORS}

* outputs, each free through a large resistor or forced through a small one
{FORCES}

* inv_1 with its FO4 load, which finds the effort runs' input slew in this session
{FO4}
.end

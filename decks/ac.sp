* whet ac deck {CELL} {CORNER}
.lib {MODELS} {PROCESS}
.include {NETLIST}
.param vdd={VDD}
{RESISTANCES}
.temp {TEMP}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* inputs, each a DC bias with its AC drive off until swept
{SOURCES}

* device under test
xdut {PINS} {CELL}

* outputs, each free through a large resistor or forced through a small one
{FORCES}
.end

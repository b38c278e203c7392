HELVA model load at corner {corner}
* model fingerprint {fingerprint}
{models}
.temp {temp}

* Cell, unconnected: the deck only times loading the models and the netlist
{netlist}
vdd vdd 0 {vdd}

.control
op
let done = 1
.endc
.end

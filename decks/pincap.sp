HELVA pin capacitance: {cell} at corner {corner}
* model fingerprint {fingerprint}
{models}
.temp {temp}

* Cell
{cells}

* Supply, input sources and output load
vdd vdd 0 {vdd}
{sources}
{instance}
{load}

.control
{runs}
.endc
.end

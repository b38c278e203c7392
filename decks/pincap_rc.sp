HELVA pin capacitance cross-check: {cell} pin {pin} at corner {corner}
* model fingerprint {fingerprint}
{models}
.temp {temp}

* Cell
{cells}

* Supply, input sources with the series resistor of the stepped pin, and output load
vdd vdd 0 {vdd}
{sources}
{instance}
{load}

.control
{runs}
.endc
.end

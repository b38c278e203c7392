HELVA effort chain: {cell} {arc} at corner {corner}
* model fingerprint {fingerprint}
{models}
.temp {temp}

* Cells
{cells}

* Supply and ideal ramp
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} {start} {ramp} {ramp} 1 2)

* Shaping inverter, driving stage and measured stage
{stages}

* Load copies, switched in through resistors
{loads}

.control
{runs}
.endc
.end

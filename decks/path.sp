HELVA path case {case} at corner {corner}
* model fingerprint {fingerprint}
{models}
.temp {temp}

* Cells
{netlists}

* Supply, input ramp and tied inputs; the runs below set the ramp
vdd vdd 0 {vdd}
{sources}

* Path stages and side loads
{instances}

* Wire on every net, and the output load
{capacitors}

.control
{runs}
.endc
.end

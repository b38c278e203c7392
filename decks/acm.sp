HELVA ACM solver curves
* ID and gm of the first reference paper's device in closed form, tabulated over the gate voltage
* for each model variant and drain voltage, so that the probe's own measures run on them
vg gate 0 0
{sources}

.control
{sweeps}
.endc
.end

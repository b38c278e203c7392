HELVA NLDM table points: {cell} round {round} at corner {corner}
* model fingerprint {fingerprint}
{models}
.temp {temp}

* Cell
{netlist}

* Supply, input sources, cell under test and load; the runs below set every source and the load
vdd vdd 0 {vdd}
{bench}

.control
{runs}
.endc
.end

HELVA threshold probe at corner {corner}
* model fingerprint {fingerprint}
{models}
.temp {temp}

* Gate and drain; the pfets see both negated
vg gate 0 0
vd drain 0 0
egate pgate 0 gate 0 -1
edrain pdrain 0 drain 0 -1

* Devices, with ID taken at the source where no junction or gmin current flows
{devices}

.save {saves}

.control
{sweeps}
.endc
.end

HELVA tau on-current at corner {corner}
* model fingerprint {fingerprint}
{models}
.temp {temp}

* Gate and drain at the supply; the pfet sees both negated
vg gate 0 {vdd}
vd drain 0 {vdd}
egate pgate 0 gate 0 -1
edrain pdrain 0 drain 0 -1

* Devices, with ID taken at the source as in the threshold probe
vs_fall s_fall 0 0
xfall drain gate s_fall 0 sky130_fd_pr__{fall_device} w={fall_width} l={fall_length}
vs_rise s_rise 0 0
xrise pdrain pgate s_rise 0 sky130_fd_pr__{rise_device} w={rise_width} l={rise_length}

.control
op
let ion_fall = abs(i(vs_fall))
let ion_rise = abs(i(vs_rise))
.endc
.end

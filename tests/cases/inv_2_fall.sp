inv_2 falling output at one load, tt
* model fingerprint {fingerprint}
{models}
.temp 25

{netlist}

* Rising input ramp and a 10 fF load
vdd vpwr 0 {vdd}
vin a 0 pwl(0 0 100p 0 150p {vdd})
xdut a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_2
cload y 0 10f

.control
tran 0.5p 600p
meas tran tphl trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
.endc
.end

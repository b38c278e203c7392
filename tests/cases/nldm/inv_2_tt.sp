inv_2 A at tt through a plain input ramp, both edges in one transient
{models}
.temp 25

* Cell
{netlist}

* Supply, input ramp, cell and load
vdd vdd 0 1.8
va a 0 pulse(0 1.8 {start} {ramp} {ramp} {level} 1)
xinv a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2
cload y 0 {load}

* Fixed 0.5 ps step
.tran 0.5p {stop} 0 0.5p

* Delays 50% to 50% and slews 20% to 80% of 1.8 V. Measure them in the control section, because
* ngspice prints the result of a .meas line but keeps no vector of it there.
.control
run
meas tran cell_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran cell_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran fall_transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
.endc
.end

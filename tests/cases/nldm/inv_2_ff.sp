inv_2 A at ff through a plain input ramp, each edge from its operating point
{models}
.temp -40

* Cell
{netlist}

* Supply, input ramp, cell and load
vdd vdd 0 1.95
va a 0 pulse(0 1.95 {start} {ramp} {ramp} 1 2)
xinv a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2
cload y 0 {load}

* Each input edge in a transient of its own, from the operating point with the input at its starting
* level, with a fixed 1 ps step. Delays 50% to 50% and slews 20% to 80% of 1.95 V, measured in the
* control section and kept in the const plot, because each run makes a plot of its own.
.control
tran 1p {stop} 0 1p
meas tran cell_fall trig v(a) val=0.975 rise=1 targ v(y) val=0.975 fall=1
meas tran fall_transition trig v(y) val=1.56 fall=1 targ v(y) val=0.39 fall=1
set run = $curplot
setplot const
let cell_fall = {$run}.cell_fall
let fall_transition = {$run}.fall_transition
destroy all
alter @va[pulse] = [ 1.95 0 {start} {ramp} {ramp} 1 2 ]
tran 1p {stop} 0 1p
meas tran cell_rise trig v(a) val=0.975 fall=1 targ v(y) val=0.975 rise=1
meas tran rise_transition trig v(y) val=0.39 rise=1 targ v(y) val=1.56 rise=1
set run = $curplot
setplot const
let cell_rise = {$run}.cell_rise
let rise_transition = {$run}.rise_transition
destroy all
.endc
.end

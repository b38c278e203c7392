a21oi_2 B1 with A1 and A2 held at one side state at tt through a plain input ramp, each edge from its operating point
{models}
.temp 25

* Cell
{netlist}

* Supply, input ramp on B1 with A1 and A2 held at {a1} V and {a2} V, cell and load
vdd vdd 0 1.8
vb1 b1 0 pulse(0 1.8 {start} {ramp} {ramp} 1 2)
va1 a1 0 {a1}
va2 a2 0 {a2}
xa21oi a1 a2 b1 0 0 vdd vdd y sky130_fd_sc_hd__a21oi_2
cload y 0 {load}

* Each input edge in a transient of its own, from the operating point with the input at its starting
* level, with a fixed 0.5 ps step. B1 rising pulls Y down. Delays 50% to 50% and slews 20% to 80% of
* 1.8 V, measured in the control section and kept in the const plot, because each run makes a plot of
* its own.
.control
tran 0.5p {stop} 0 0.5p
meas tran cell_fall trig v(b1) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran fall_transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
set run = $curplot
setplot const
let cell_fall = {$run}.cell_fall
let fall_transition = {$run}.fall_transition
destroy all
alter @vb1[pulse] = [ 1.8 0 {start} {ramp} {ramp} 1 2 ]
tran 0.5p {stop} 0 0.5p
meas tran cell_rise trig v(b1) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
set run = $curplot
setplot const
let cell_rise = {$run}.cell_rise
let rise_transition = {$run}.rise_transition
destroy all
.endc
.end

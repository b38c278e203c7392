inv_2 at fanout 2 in a plain chain, written by hand: no switched loads, a fixed 1 ps step
{models}
.temp 25
{inverter}

vdd vdd 0 1.8
vin in 0 pwl(0 0 50p 0 70p 1.8 2.07n 1.8 2.09n 0)
xshape in 0 0 vdd vdd a sky130_fd_sc_hd__inv_2
xlead a 0 0 vdd vdd p sky130_fd_sc_hd__inv_2
xlead2 p 0 0 vdd vdd yl2 sky130_fd_sc_hd__inv_2
xdrive p 0 0 vdd vdd b sky130_fd_sc_hd__inv_2
xdrive2 b 0 0 vdd vdd yd2 sky130_fd_sc_hd__inv_2
xmeasure b 0 0 vdd vdd c sky130_fd_sc_hd__inv_2
xload1 c 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_2
xload2 c 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_2

.control
tran 1p 4.1n 0 1p
meas tran rise trig v(b) val=0.9 fall=1 targ v(c) val=0.9 rise=1
meas tran fall trig v(b) val=0.9 rise=1 targ v(c) val=0.9 fall=1
.endc
.end

nand3_1 C to Y with A = B = 1, falling output at fanout 4 in a plain chain, a plain deck written apart from HELVA's deck generator: no switched loads, a fixed 1 ps step
{models}
.temp 25
{inverter}
{cell}

vdd vdd 0 1.8

* Chain r: the input switches once, so the measured stage's edge starts from the operating point
vinr inr 0 pwl(0 1.8 50p 1.8 70p 0)
xshaper inr 0 0 vdd vdd ar sky130_fd_sc_hd__inv_2
xleadr vdd vdd ar 0 0 vdd vdd pr sky130_fd_sc_hd__nand3_1
xlloadr2 vdd vdd pr 0 0 vdd vdd ylloadr2 sky130_fd_sc_hd__nand3_1
xlloadr3 vdd vdd pr 0 0 vdd vdd ylloadr3 sky130_fd_sc_hd__nand3_1
xlloadr4 vdd vdd pr 0 0 vdd vdd ylloadr4 sky130_fd_sc_hd__nand3_1
xdriver vdd vdd pr 0 0 vdd vdd br sky130_fd_sc_hd__nand3_1
xdloadr2 vdd vdd br 0 0 vdd vdd ydloadr2 sky130_fd_sc_hd__nand3_1
xdloadr3 vdd vdd br 0 0 vdd vdd ydloadr3 sky130_fd_sc_hd__nand3_1
xdloadr4 vdd vdd br 0 0 vdd vdd ydloadr4 sky130_fd_sc_hd__nand3_1
xmeasurer vdd vdd br 0 0 vdd vdd cr sky130_fd_sc_hd__nand3_1
xloadr1 vdd vdd cr 0 0 vdd vdd yloadr1 sky130_fd_sc_hd__nand3_1
xloadr2 vdd vdd cr 0 0 vdd vdd yloadr2 sky130_fd_sc_hd__nand3_1
xloadr3 vdd vdd cr 0 0 vdd vdd yloadr3 sky130_fd_sc_hd__nand3_1
xloadr4 vdd vdd cr 0 0 vdd vdd yloadr4 sky130_fd_sc_hd__nand3_1

* Chain p: the input first switches the other way, and 2 ns later as in chain r, as the decks did
* before each edge had a transient of its own
vinp inp 0 pwl(0 0 50p 0 70p 1.8 2.07n 1.8 2.09n 0)
xshapep inp 0 0 vdd vdd ap sky130_fd_sc_hd__inv_2
xleadp vdd vdd ap 0 0 vdd vdd pp sky130_fd_sc_hd__nand3_1
xlloadp2 vdd vdd pp 0 0 vdd vdd ylloadp2 sky130_fd_sc_hd__nand3_1
xlloadp3 vdd vdd pp 0 0 vdd vdd ylloadp3 sky130_fd_sc_hd__nand3_1
xlloadp4 vdd vdd pp 0 0 vdd vdd ylloadp4 sky130_fd_sc_hd__nand3_1
xdrivep vdd vdd pp 0 0 vdd vdd bp sky130_fd_sc_hd__nand3_1
xdloadp2 vdd vdd bp 0 0 vdd vdd ydloadp2 sky130_fd_sc_hd__nand3_1
xdloadp3 vdd vdd bp 0 0 vdd vdd ydloadp3 sky130_fd_sc_hd__nand3_1
xdloadp4 vdd vdd bp 0 0 vdd vdd ydloadp4 sky130_fd_sc_hd__nand3_1
xmeasurep vdd vdd bp 0 0 vdd vdd cp sky130_fd_sc_hd__nand3_1
xloadp1 vdd vdd cp 0 0 vdd vdd yloadp1 sky130_fd_sc_hd__nand3_1
xloadp2 vdd vdd cp 0 0 vdd vdd yloadp2 sky130_fd_sc_hd__nand3_1
xloadp3 vdd vdd cp 0 0 vdd vdd yloadp3 sky130_fd_sc_hd__nand3_1
xloadp4 vdd vdd cp 0 0 vdd vdd yloadp4 sky130_fd_sc_hd__nand3_1

.control
tran 1p 4.2n 0 1p
meas tran rest trig v(br) val=0.9 rise=1 targ v(cr) val=0.9 fall=1
meas tran preceded trig v(bp) val=0.9 rise=1 targ v(cp) val=0.9 fall=1
.endc
.end

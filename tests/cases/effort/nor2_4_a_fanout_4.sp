nor2_4 A to Y with B = 0, rising output at fanout 4 in a plain chain, a plain deck written apart from HELVA's deck generator: no switched loads, a fixed 1 ps step
{models}
.temp 25
{inverter}
{cell}

vdd vdd 0 1.8

* Chain r: the input switches once, so the measured stage's edge starts from the operating point
vinr inr 0 pwl(0 0 50p 0 70p 1.8)
xshaper inr 0 0 vdd vdd ar sky130_fd_sc_hd__inv_2
xleadr ar 0 0 0 vdd vdd pr sky130_fd_sc_hd__nor2_4
xlloadr2 pr 0 0 0 vdd vdd ylloadr2 sky130_fd_sc_hd__nor2_4
xlloadr3 pr 0 0 0 vdd vdd ylloadr3 sky130_fd_sc_hd__nor2_4
xlloadr4 pr 0 0 0 vdd vdd ylloadr4 sky130_fd_sc_hd__nor2_4
xdriver pr 0 0 0 vdd vdd br sky130_fd_sc_hd__nor2_4
xdloadr2 br 0 0 0 vdd vdd ydloadr2 sky130_fd_sc_hd__nor2_4
xdloadr3 br 0 0 0 vdd vdd ydloadr3 sky130_fd_sc_hd__nor2_4
xdloadr4 br 0 0 0 vdd vdd ydloadr4 sky130_fd_sc_hd__nor2_4
xmeasurer br 0 0 0 vdd vdd cr sky130_fd_sc_hd__nor2_4
xloadr1 cr 0 0 0 vdd vdd yloadr1 sky130_fd_sc_hd__nor2_4
xloadr2 cr 0 0 0 vdd vdd yloadr2 sky130_fd_sc_hd__nor2_4
xloadr3 cr 0 0 0 vdd vdd yloadr3 sky130_fd_sc_hd__nor2_4
xloadr4 cr 0 0 0 vdd vdd yloadr4 sky130_fd_sc_hd__nor2_4

* Chain p: the input first switches the other way, and 2 ns later as in chain r, as the decks did
* before each edge had a transient of its own
vinp inp 0 pwl(0 1.8 50p 1.8 70p 0 2.07n 0 2.09n 1.8)
xshapep inp 0 0 vdd vdd ap sky130_fd_sc_hd__inv_2
xleadp ap 0 0 0 vdd vdd pp sky130_fd_sc_hd__nor2_4
xlloadp2 pp 0 0 0 vdd vdd ylloadp2 sky130_fd_sc_hd__nor2_4
xlloadp3 pp 0 0 0 vdd vdd ylloadp3 sky130_fd_sc_hd__nor2_4
xlloadp4 pp 0 0 0 vdd vdd ylloadp4 sky130_fd_sc_hd__nor2_4
xdrivep pp 0 0 0 vdd vdd bp sky130_fd_sc_hd__nor2_4
xdloadp2 bp 0 0 0 vdd vdd ydloadp2 sky130_fd_sc_hd__nor2_4
xdloadp3 bp 0 0 0 vdd vdd ydloadp3 sky130_fd_sc_hd__nor2_4
xdloadp4 bp 0 0 0 vdd vdd ydloadp4 sky130_fd_sc_hd__nor2_4
xmeasurep bp 0 0 0 vdd vdd cp sky130_fd_sc_hd__nor2_4
xloadp1 cp 0 0 0 vdd vdd yloadp1 sky130_fd_sc_hd__nor2_4
xloadp2 cp 0 0 0 vdd vdd yloadp2 sky130_fd_sc_hd__nor2_4
xloadp3 cp 0 0 0 vdd vdd yloadp3 sky130_fd_sc_hd__nor2_4
xloadp4 cp 0 0 0 vdd vdd yloadp4 sky130_fd_sc_hd__nor2_4

.control
tran 1p 4.2n 0 1p
meas tran rest trig v(br) val=0.9 fall=1 targ v(cr) val=0.9 rise=1
meas tran preceded trig v(bp) val=0.9 fall=1 targ v(cp) val=0.9 rise=1
.endc
.end

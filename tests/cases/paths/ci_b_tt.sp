ci_b at tt, a second simulation written directly as a plain deck, not produced by helva
{models}
.temp 25

* Cells
{inv_2}

{nand3_1}

* Supply, tied levels and the input ramp (93.1 ps from 20% to 80%, so 155.1667 ps from 0 to 1.8 V)
vdd vdd 0 1.8
vhi hi 0 1.8
vlo lo 0 0
va in 0 pulse(0 1.8 100p 155.1667p 155.1667p 1 2)

* Path stages: ports A (B C) VGND VNB VPB VPWR Y
xp1 in hi hi 0 0 vdd vdd n1 sky130_fd_sc_hd__nand3_1
xp2 n1 hi hi 0 0 vdd vdd n2 sky130_fd_sc_hd__nand3_1
xp3 n2 0 0 vdd vdd n3 sky130_fd_sc_hd__inv_2
xp4 hi n3 hi 0 0 vdd vdd n4 sky130_fd_sc_hd__nand3_1
xp5 n4 0 0 vdd vdd n5 sky130_fd_sc_hd__inv_2
xp6 hi hi n5 0 0 vdd vdd n6 sky130_fd_sc_hd__nand3_1
xp7 hi n6 hi 0 0 vdd vdd n7 sky130_fd_sc_hd__nand3_1
xp8 hi hi n7 0 0 vdd vdd n8 sky130_fd_sc_hd__nand3_1
xp9 n8 0 0 vdd vdd n9 sky130_fd_sc_hd__inv_2
xp10 hi hi n9 0 0 vdd vdd out sky130_fd_sc_hd__nand3_1

* Side loads
xs1 n2 0 0 vdd vdd y_s1 sky130_fd_sc_hd__inv_2
xs2 hi n4 lo 0 0 vdd vdd y_s2 sky130_fd_sc_hd__nand3_1
xs3 hi n5 lo 0 0 vdd vdd y_s3 sky130_fd_sc_hd__nand3_1
xs4 n5 0 0 vdd vdd y_s4 sky130_fd_sc_hd__inv_2
xs5 hi n5 hi 0 0 vdd vdd y_s5 sky130_fd_sc_hd__nand3_1
xs6 n6 0 0 vdd vdd y_s6 sky130_fd_sc_hd__inv_2
xs7 n6 0 0 vdd vdd y_s7 sky130_fd_sc_hd__inv_2
xs8 n6 0 0 vdd vdd y_s8 sky130_fd_sc_hd__inv_2
xs9 n9 0 0 vdd vdd y_s9 sky130_fd_sc_hd__inv_2
xs10 n9 0 0 vdd vdd y_s10 sky130_fd_sc_hd__inv_2
xs11 n9 0 0 vdd vdd y_s11 sky130_fd_sc_hd__inv_2
xs12 out 0 0 vdd vdd y_s12 sky130_fd_sc_hd__inv_2
xs13 out 0 0 vdd vdd y_s13 sky130_fd_sc_hd__inv_2
xs14 out 0 0 vdd vdd y_s14 sky130_fd_sc_hd__inv_2

* Wires, and the 3.783 fF load on out
c1 in 0 0.53f
c2 n1 0 1.463f
c3 n2 0 1.018f
c4 n3 0 2.354f
c5 n4 0 1.596f
c6 n5 0 0.599f
c7 n6 0 4.607f
c8 n7 0 6.438f
c9 n8 0 3.146f
c10 n9 0 0.513f
c11 out 0 8.22f
c12 y_s1 0 3.792f
c13 y_s2 0 6.672f
c14 y_s3 0 2.2f
c15 y_s4 0 7.972f
c16 y_s5 0 8.346f
c17 y_s6 0 7.273f
c18 y_s7 0 3.485f
c19 y_s8 0 1.086f
c20 y_s9 0 4.509f
c21 y_s10 0 7.817f
c22 y_s11 0 2.258f
c23 y_s12 0 2.02f
c24 y_s13 0 8.677f
c25 y_s14 0 5.901f
c26 out 0 3.783f

* Ten inverting stages, so out follows in. Each input edge runs from its own operating point with a
* fixed 0.5 ps step, and the arrival is taken from 0.9 V on in to 0.9 V on out.
.control
tran 0.5p 4n 0 0.5p
meas tran arrival_rise trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
set run = $curplot
setplot const
let arrival_rise = {$run}.arrival_rise
destroy all
alter @va[pulse] = [ 1.8 0 1e-10 1.551667e-10 1.551667e-10 1 2 ]
tran 0.5p 4n 0 0.5p
meas tran arrival_fall trig v(in) val=0.9 fall=1 targ v(out) val=0.9 fall=1
set run = $curplot
setplot const
let arrival_fall = {$run}.arrival_fall
destroy all
.endc
.end

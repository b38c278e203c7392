nfet_01v8 min at tt, drain swept to the supply with the gate at the supply
{models}
.temp 25

* Current read at the drain source, from a sweep rather than an operating point
vg g 0 1.8
vd d 0 0
xm d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.control
dc vd 0 1.8 0.01
meas dc ion find i(vd) at=1.8
.endc
.end

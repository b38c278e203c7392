pfet_01v8_hvt min at tt, source and bulk at the supply, drain swept with the gate at 0
{models}
.temp 25

* Current read at the drain source, from a sweep rather than an operating point
vs s 0 1.8
vg g 0 0
vd d 0 0
xm d g s s sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

.control
dc vd 0 1.8 0.01
meas dc ion find i(vd) at=0
.endc
.end

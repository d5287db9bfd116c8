* transmission gate on-resistance against channel voltage
.param vdd=1.2
vdd vdd 0 {vdd}
von on 0 {vdd}
vonb onb 0 0
vch a 0 0.55
vtest a t 0
xsw t b on onb vdd 0 switches
itest b 0 10u

.control
set num_threads=1
dc vch 0.25 0.85 0.05
let ron = (v(t) - v(b)) / 10u
let vx = v(t)
meas dc ron_0v30 find ron at=0.30
meas dc ron_0v40 find ron at=0.40
meas dc ron_0v50 find ron at=0.50
meas dc ron_0v55 find ron at=0.55
meas dc ron_0v60 find ron at=0.60
meas dc ron_0v70 find ron at=0.70
meas dc ron_0v80 find ron at=0.80
meas dc ron_max max ron
.endc
.end

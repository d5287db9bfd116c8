* logic_standby: the logic as kit gates behind its supply switch, enable low, then high
.include ../build/logic_gates.spice
.param vdd=1.2

vsupply vdd 0 {vdd}
ven en_s 0 pwl(0 0 3u 0 3.001u {vdd})
ren en_s en 50
vclock clk_s 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clk_s clk 50
vporb porb 0 {vdd}
vdp dp 0 0
vdn dn 0 0

* clock gate on the switched supply, as in phasegen
xheader vdd 0 en vddl enl header
xclkgate clkg clk en vddl 0 sg13g2_lgcp_1
xlogic vddl 0 clkg enl porb dp dn sela xfer ina first track valid
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 logic

.control
set num_threads=1
tran 1n 5u
meas tran standby_ua avg i(vsupply) from=2u to=3u
meas tran active_ua avg i(vsupply) from=4u to=5u
meas tran enl_delay_ns trig v(en) val=0.6 rise=1 targ v(enl) val=0.6 rise=1
let standby = -1e6 * standby_ua
let active = -1e6 * active_ua
let delay = 1e9 * enl_delay_ns
echo "standby_ua = $&standby"
echo "active_ua = $&active"
echo "enl_delay_ns = $&delay"
.endc
.end

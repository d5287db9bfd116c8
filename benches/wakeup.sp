* wakeup: enable edge with a DC input off the binary grid
.include ../spice/ascycle.spice
.include ../spice/logic_cosim.spice
.include stimulus.spice
.include from_rest.spice
.param vdd=1.2 vref=0.4

ven en_s 0 pwl(0 0 270n 0 271n {vdd})
ren en_s en 50
vinp vinp_s 0 {vcm+0.2963/2}
vinn vinn_s 0 {vcm-0.2963/2}

xdut vdd 0 vinp vinn vrefp vrefn vcm clk en
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid track ascycle

* readout load
cl9 code9 0 20f
cl8 code8 0 20f
cl7 code7 0 20f
cl6 code6 0 20f
cl5 code5 0 20f
cl4 code4 0 20f
cl3 code3 0 20f
cl2 code2 0 20f
cl1 code1 0 20f
cl0 code0 0 20f
clv valid 0 20f
clt track 0 20f

* default tolerance, with a breakpoint every 0.25 ns wherever the circuit switches (benches/edges.py)
.include edges.spice
.option klu

.control
set num_threads=1
* ngspice lowers trtol to 1 wherever XSPICE devices sit, which costs the analog many time points;
* the bridges place their own breakpoints, so the default of 7 is kept.
set xtrtol=7
save v(en) v(valid) v(track) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(xdut.vcmi)
* Step cap 1 ns: at 2 ns the run of commit d5da98e stopped with "timestep too small" at ss_0C_1v08,
* 0.4 ns into a CLK edge at 3.6 us (doc/failures.md).
tran 1n 7.6u 0 1n uic

* VCMI just ahead of the first sampling edge, where C0 starts (the end of the first TRACK pulse), against
* the same point ahead of the last one. TRACK falls a gate delay after the clock edge, so VCMI is read 5 ns earlier.
meas tran first_sample when v(track)=0.5 fall=1
meas tran last_sample when v(track)=0.5 fall=last
let first_read = first_sample - 5n
let last_read = last_sample - 5n
meas tran vcmi_first find v(xdut.vcmi) at=$&first_read
meas tran vcmi_last find v(xdut.vcmi) at=$&last_read
let vcmi_settle_mv = 1e3*abs(vcmi_first - vcmi_last)
echo "vcmi_settle_mv = $&vcmi_settle_mv"
linearize
let en = v(en)
let valid = v(valid)
let track = v(track)
let code9 = v(code9)
let code8 = v(code8)
let code7 = v(code7)
let code6 = v(code6)
let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt en valid track code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end

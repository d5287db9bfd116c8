* power: converting at 1 MS/s, logic as kit gates
.include ../spice/ascycle.spice
.include ../build/logic_gates.spice
.include stimulus.spice
.include from_rest.spice
.param vdd=1.2 vref=0.4

ven en_s 0 pwl(0 0 270n 0 271n {vdd})
ren en_s en 50
vinp vinp_s 0 {vcm+0.1234/2}
vinn vinn_s 0 {vcm-0.1234/2}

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

* Power of every source that feeds the IP, over one whole conversion after wake-up (the first
* sampling edge comes about 1.9 us after the start at tt_27C_1v20). The reference sources
* sit behind 10 ohm and 100 nF, so their average is what the pins draw.

* default tolerance, with the time step held short where the logic switches; the logic as kit gates
* also switches at the falling clock edge (the latches of its flip-flops), so that edge has its own window
.include edges.spice
vfalling falling 0 pwl(
+ 0 0 49.5n 0 50n 0 50.25n 1 50.5n 0 50.75n 1 51n 0 51.25n 1 51.5n 0 51.75n 1
+ 52n 0 52.25n 1 52.5n 0 52.75n 1 53n 0 53.25n 1 53.5n 0 53.75n 1 54n 0 54.25n 1
+ 54.5n 0 54.75n 1 55n 0 55.25n 1 55.5n 0 55.75n 1 56n 0 56.25n 1 56.5n 0 56.75n 1
+ 57n 0 57.25n 1 57.5n 0 57.75n 1 58n 0 58.25n 1 58.5n 0 58.75n 1 59n 0 59.25n 1
+ 59.5n 0 59.75n 1 60n 0 60.25n 1 60.5n 0 60.75n 1 61n 0 61.25n 1 61.5n 0 61.75n 1
+ 62n 0 100n 0
+ ) r=0
rfalling falling 0 1k
.option klu

.control
set num_threads=1
tran 2n 3u 0 2n uic
let psupply = -v(vdd) * i(vsupply)
let prefp = -v(refp_s) * i(vrefp_source)
let prefn = -v(refn_s) * i(vrefn_source)
let pvcm = -v(vcm_s) * i(vcm_source)
let pclock = -v(clk_s) * i(vclock)
meas tran supply_w avg psupply from=2u to=3u
meas tran refp_w avg prefp from=2u to=3u
meas tran refn_w avg prefn from=2u to=3u
meas tran vcm_w avg pvcm from=2u to=3u
let total = 1e3 * (supply_w + refp_w + refn_w + vcm_w)
echo "power_mw = $&total"
let supply_mw = 1e3 * supply_w
echo "supply_mw = $&supply_mw"
.endc
.end

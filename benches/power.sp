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
* default tolerance, with a breakpoint every 0.25 ns wherever the circuit switches (benches/edges.py)
.include edges.spice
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

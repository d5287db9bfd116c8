* overload: recovery of the 0 V code after over-range inputs of both signs
.include ../spice/ascycle.spice
.include ../spice/logic_cosim.spice
.include stimulus.spice
.include from_rest.spice
.param vdd=1.2 vref=0.4

ven en_s 0 pwl(0 0 270n 0 271n {vdd})
ren en_s en 50

* 0 V, +0.45 V, 0 V, -0.45 V and 0 V, one a microsecond, each changing about half a conversion before
* it is sampled (the first TRACK pulse ends 1.8 to 2.2 us after the start)
vinp vinp_s 0 pwl(
+ 0u {vcm} 2.4u {vcm} 2.41u {vcm+0.45/2} 3.4u {vcm+0.45/2} 3.41u {vcm}
+ 4.4u {vcm} 4.41u {vcm-0.45/2} 5.4u {vcm-0.45/2} 5.41u {vcm})
vinn vinn_s 0 pwl(
+ 0u {vcm} 2.4u {vcm} 2.41u {vcm-0.45/2} 3.4u {vcm-0.45/2} 3.41u {vcm}
+ 4.4u {vcm} 4.41u {vcm+0.45/2} 5.4u {vcm+0.45/2} 5.41u {vcm})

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
save v(valid) v(track) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* every net that a switch of the core touches, with the core's ports under their outer names
save v(vdd) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vcm) v(xdut.vcmi) v(xdut.outp) v(xdut.outn)
save v(xdut.xcore.sump) v(xdut.xcore.sumn) v(xdut.xcore.dump) v(xdut.xcore.dumn)
save v(xdut.xcore.atp) v(xdut.xcore.atn) v(xdut.xcore.asp) v(xdut.xcore.asn) v(xdut.xcore.afp) v(xdut.xcore.afn)
save v(xdut.xcore.btp) v(xdut.xcore.btn) v(xdut.xcore.bsp) v(xdut.xcore.bsn) v(xdut.xcore.bfp) v(xdut.xcore.bfn)
tran 2n 7.6u 0 2n uic

* The top-plate, summing and reset switches have their wells on VCMI and every other switch on VDD,
* so the forward bias is the higher of the highest terminal over VDD and the highest of those terminals
* over VCMI. It is taken on the simulator's own time points, which linearize would thin out.
let top = v(vinp)
foreach net vinn vrefp vrefn vcm xdut.vcmi xdut.outp xdut.outn xdut.xcore.sump xdut.xcore.sumn xdut.xcore.dump xdut.xcore.dumn xdut.xcore.atp xdut.xcore.atn xdut.xcore.asp xdut.xcore.asn xdut.xcore.afp xdut.xcore.afn xdut.xcore.btp xdut.xcore.btn xdut.xcore.bsp xdut.xcore.bsn xdut.xcore.bfp xdut.xcore.bfn
  let top = (top + v($net) + abs(top - v($net))) / 2
end
let forward = top - v(vdd)
foreach net xdut.xcore.sump xdut.xcore.sumn xdut.xcore.atp xdut.xcore.atn xdut.xcore.btp xdut.xcore.btn
  let above = v($net) - v(xdut.vcmi)
  let forward = (forward + above + abs(forward - above)) / 2
end
set raw = $curplot

linearize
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
wrdata overload.txt valid track code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
setplot $raw
meas tran well_forward_v max forward
.endc
.end

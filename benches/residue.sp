* residue: full-scale output steps in amplify, MDAC core with comparators and phasegen
.include ../spice/mdac_core.spice
.include stimulus.spice
.include from_rest.spice
.param vdd=1.2 vref=0.4

ven en_s 0 pwl(0 0 270n 0 271n {vdd})
ren en_s en 50

* Pair A samples -0.4 V for the transfer and then 0 V in each cycle that B amplifies, so the
* outputs run -0.4 V (transfer), -0.4 V (B, D = -1), +0.4 V (A, D = -1), +0.4 V (B, D = +1), -0.4 V (A, D = +1).
* The comparators pick every D on their own. C2 and C4 are the two full-scale steps.
vinp vinp_s 0 pwl(0 {vcm-0.2} 1150n {vcm-0.2} 1160n {vcm})
vinn vinn_s 0 pwl(0 {vcm+0.2} 1150n {vcm+0.2} 1160n {vcm})

* Modes change 2 ns after the edge that starts their cycle, as the logic's do: hold until 1 us,
* last hold cycle with A on the input, then C0 (transfer) and C1 to C5.
vsela sela_s 0 pwl(0 0 1102n 0 1103n {vdd} 1202n {vdd} 1203n 0 1302n 0 1303n {vdd} 1402n {vdd} 1403n 0 1502n 0 1503n {vdd} 1602n {vdd} 1603n 0)
vxfer xfer_s 0 pwl(0 {vdd} 1202n {vdd} 1203n 0)
vina ina_s 0 pwl(0 0 1002n 0 1003n {vdd} 1102n {vdd} 1103n 0 1202n 0 1203n {vdd} 1302n {vdd} 1303n 0 1402n 0 1403n {vdd} 1502n {vdd} 1503n 0)
vfirst first_s 0 pwl(0 0 1102n 0 1103n {vdd} 1202n {vdd} 1203n 0)
rsela sela_s sela 50
rxfer xfer_s xfer 50
rina ina_s ina 50
rfirst first_s first 50

xbias vdd 0 en iota vcmi porb bias
xladder vdd 0 en vrefp vrefn vth3 vth5 ladder
xcmphi vdd 0 outp outn vth5 vth3 strobe hip hin comparator
xcmplo vdd 0 outp outn vth3 vth5 strobe lop lon comparator
xheader vdd 0 en vddl enl header
xphase vdd vddl 0 clk en enl sela xfer ina first hip lon clkg strobe dp dn p1 p1_b p2 p2_b
+ atop atop_b btop btop_b asum asum_b bsum bsum_b acfo acfo_b bcfo bcfo_b acso acso_b bcso bcso_b ain ain_b adp adp_b adn adn_b adz adz_b bdp bdp_b bdn bdn_b bdz bdz_b dum dum_b rst rst_b phasegen
xcore vdd 0 vinp vinn vrefp vrefn vcm vcmi iota en outp outn outp outn
+ atop atop_b btop btop_b asum asum_b bsum bsum_b acfo acfo_b bcfo bcfo_b acso acso_b bcso bcso_b ain ain_b adp adp_b adn adn_b adz adz_b bdp bdp_b bdn bdn_b bdz bdz_b dum dum_b rst rst_b p1 p1_b p2 p2_b mdac_core

* the logic's clock input
cclkg clkg 0 30f

* An unloaded copy of the bias gives the design value of VCMI, against which the summing nodes are read.
xbiasref vdd 0 en iotaref vcmiref porbref bias
xiotaref iotaref iotaref 0 0 sg13_lv_nmos w=11.4u l=2u

.option reltol=1e-4 klu

.csparam vddval={vdd}

* Each step is read 45 ns after the new feedback pair closes, against 2 x 0 V - D x (VREFP - VREFN) at the pins.
.control
set num_threads=1
save v(outp) v(outn) v(asum) v(bsum) v(vrefp) v(vrefn) v(dp) v(dn) v(vcmi) v(vcmiref) v(xcore.sump) v(xcore.sumn) v(xcore.xota.tail)
save v(xcore.xota.fn) v(xcore.xota.fp) v(xcore.xota.bnn) v(xcore.xota.bnp) v(xcore.xota.bpn) v(xcore.xota.bpp)
tran 1n 1.7u uic
let vout = v(outp) - v(outn)
let vref_pins = v(vrefp) - v(vrefn)
let sumcm = (v(xcore.sump) + v(xcore.sumn))/2
let sumcm_error = abs(sumcm - v(vcmiref))

* full-scale steps
meas tran close2 when v(asum)=0.6 rise=1 from=1300n
meas tran close4 when v(asum)=0.6 rise=1 from=1500n
let t2 = close2 + 45n
let t4 = close4 + 45n
meas tran out2 find vout at=$&t2
meas tran ref2 find vref_pins at=$&t2
meas tran out4 find vout at=$&t4
meas tran ref4 find vref_pins at=$&t4
meas tran start2 find vout at=1300n
let t2b = close2 + 90n
let t2a = close2 + 25n
meas tran out2_25 find vout at=$&t2a
meas tran out2_90 find vout at=$&t2b
meas tran start4 find vout at=1500n
let error2 = 1e3 * abs(out2 - ref2)
let error4 = 1e3 * abs(out4 + ref4)
let worst = error2
if error4 > error2
  let worst = error4
end
echo "error_mv = $&worst"

* both full-scale steps, for the datasheet (make plots)
set wr_singlescale
set wr_vecnames
wrdata residue.txt vout vref_pins v(asum) v(bsum)

echo "error_up_mv = $&error2"
echo "error_down_mv = $&error4"
echo "step_up_from_v = $&start2"
echo "step_down_from_v = $&start4"

* fold nodes and booster outputs from each new pair closing to 45 ns later
let fold_low = 10
let booster_wide = 0
let booster_near = 10
foreach start $&close2 $&close4
  let stop = $start + 45n
  foreach node fn fp
    meas tran lowest min v(xcore.xota.$node) from=$start to=$&stop
    if lowest < fold_low
      let fold_low = lowest
    end
  end
  foreach node bnn bnp bpn bpp
    meas tran highest max v(xcore.xota.$node) from=$start to=$&stop
    meas tran lowest min v(xcore.xota.$node) from=$start to=$&stop
    if highest - lowest > booster_wide
      let booster_wide = highest - lowest
    end
    if lowest < booster_near
      let booster_near = lowest
    end
    if $&vddval - highest < booster_near
      let booster_near = $&vddval - highest
    end
  end
end
let booster_swing_mv = 1e3 * booster_wide
let booster_rail_mv = 1e3 * booster_near
echo "fold_min_v = $&fold_low"
echo "booster_swing_mv = $&booster_swing_mv"
echo "booster_rail_mv = $&booster_rail_mv"

* VCMI and the summing-node common mode in C0 to C5. C0 starts at the edge at 1.1 us; A closes
* the loop in C0, C2 and C4, B in C1, C3 and C5.
let vcmi_step = 0
foreach k 0 1 2 3 4 5
  let cstart = 1100n + $k*100n
  let cend = cstart + 100n
  meas tran vhigh max v(vcmi) from=$&cstart to=$&cend
  meas tran vlow min v(vcmi) from=$&cstart to=$&cend
  if vhigh - vlow > vcmi_step
    let vcmi_step = vhigh - vlow
  end
end
let sum_cm_worst = 0
let tail_low = 1
foreach k 0 2 4
  let cstart = 1100n + $k*100n
  meas tran closek when v(asum)=0.6 rise=1 from=$&cstart
  let tk = closek + 45n
  meas tran cmk find sumcm_error at=$&tk
  if cmk > sum_cm_worst
    let sum_cm_worst = cmk
  end
  meas tran tailk find v(xcore.xota.tail) at=$&tk
  if tailk < tail_low
    let tail_low = tailk
  end
end
foreach k 1 3 5
  let cstart = 1100n + $k*100n
  meas tran closek when v(bsum)=0.6 rise=1 from=$&cstart
  let tk = closek + 45n
  meas tran cmk find sumcm_error at=$&tk
  if cmk > sum_cm_worst
    let sum_cm_worst = cmk
  end
  meas tran tailk find v(xcore.xota.tail) at=$&tk
  if tailk < tail_low
    let tail_low = tailk
  end
end
let vcmi_step_mv = 1e3 * vcmi_step
let sum_cm_error_mv = 1e3 * sum_cm_worst
let tail_min_mv = 1e3 * tail_low
echo "vcmi_step_mv = $&vcmi_step_mv"
echo "sum_cm_error_mv = $&sum_cm_error_mv"
echo "tail_min_mv = $&tail_min_mv"
meas tran vcmi_design find v(vcmiref) at=1650n
.endc
.end

* overload_core: transfer of 0 V before and after an over-range conversion, MDAC core with phasegen
.include ../spice/mdac_core.spice
.include stimulus.spice
.include from_rest.spice
.param vdd=1.2 vref=0.4 vover=0.45

ven en_s 0 pwl(0 0 270n 0 271n {vdd})
ren en_s en 50

* Pair A samples 0 V in the last hold cycle (ends at 1 us), vover in the C9 of the first conversion
* (ends at 2 us) and 0 V in the C9 of the second, which is transferred from 3 us.
vinp vinp_s 0 pwl(0 {vcm} 1500n {vcm} 1510n {vcm+vover/2} 2500n {vcm+vover/2} 2510n {vcm})
vinn vinn_s 0 pwl(0 {vcm} 1500n {vcm} 1510n {vcm-vover/2} 2500n {vcm-vover/2} 2510n {vcm})

* modes 2 ns after each edge, as the logic sets them: hold to 0.9 us, W9, then C0 to C9 twice and C0
vsela sela_s 0 pwl(0 0 1002n 0 1003n {vdd} 1102n {vdd} 1103n 0 1202n 0 1203n {vdd} 1302n {vdd}
+ 1303n 0 1402n 0 1403n {vdd} 1502n {vdd} 1503n 0 1602n 0 1603n {vdd} 1702n {vdd} 1703n 0 1802n 0
+ 1803n {vdd} 1902n {vdd} 1903n 0 2002n 0 2003n {vdd} 2102n {vdd} 2103n 0 2202n 0 2203n {vdd} 2302n {vdd}
+ 2303n 0 2402n 0 2403n {vdd} 2502n {vdd} 2503n 0 2602n 0 2603n {vdd} 2702n {vdd} 2703n 0 2802n 0
+ 2803n {vdd} 2902n {vdd} 2903n 0 3002n 0 3003n {vdd} 3102n {vdd} 3103n 0 3202n 0 3203n {vdd} 3302n {vdd}
+ 3303n 0 3402n 0 3403n {vdd} 3502n {vdd} 3503n 0 3602n 0 3603n {vdd} 3702n {vdd} 3703n 0 3802n 0
+ 3803n {vdd} 3902n {vdd} 3903n 0)
rsela sela_s sela 50
vxfer xfer_s 0 pwl(0 {vdd} 1102n {vdd} 1103n 0 2002n 0 2003n {vdd} 2102n {vdd} 2103n 0 3002n 0
+ 3003n {vdd} 3102n {vdd} 3103n 0)
rxfer xfer_s xfer 50
vina ina_s 0 pwl(0 0 902n 0 903n {vdd} 1002n {vdd} 1003n 0 1902n 0 1903n {vdd} 2002n {vdd} 2003n 0 2902n 0
+ 2903n {vdd} 3002n {vdd} 3003n 0 3902n 0 3903n {vdd})
rina ina_s ina 50
vfirst first_s 0 pwl(0 0 1002n 0 1003n {vdd} 1102n {vdd} 1103n 0 2002n 0 2003n {vdd} 2102n {vdd}
+ 2103n 0 3002n 0 3003n {vdd} 3102n {vdd} 3103n 0)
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
cclkg clkg 0 30f

.option reltol=1e-4 klu

* The transfer output settles within 60 ns, so both transfers are read 90 ns into C0.
.control
set num_threads=1
save v(outp) v(outn)
tran 1n 3.1u uic
let vout = v(outp) - v(outn)
meas tran first find vout at=1090n
meas tran after find vout at=3090n
let first_mv = first * 1e3
let error_mv = (after - first) * 1e3
let error_lsb = abs(error_mv) / 0.78125
echo "first_mv = $&first_mv"
echo "error_mv = $&error_mv"
echo "error_lsb = $&error_lsb"
.endc
.end

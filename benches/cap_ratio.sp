* cap_ratio: Cs/Cf of each pair and side of the MDAC core by charge transfer through its own switches
.include ../spice/mdac_core.spice
.param vdd=1.2 vref=0.4 vcm=0.55

* The OTA is off, and sources hold both summing nodes; the charge that each delivers when a node steps is
* the capacitance that the summing node sees from it, switches and wiring included. With the pair as in
* amplify (Cs on the references, Cf on the outputs), VREFP, VREFN, OUTP and OUTN step 0.1 V in turn. The
* reference steps also reach the summing nodes along the reference wiring, which never moves in the
* converter, so a second run with Cs held on the outputs instead takes that share out.
vdd vdd 0 {vdd}
ven en 0 0
viota iota 0 0
vcm vcm 0 {vcm}
vvcmi vcmi 0 {vcm}
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}
vsump xcore.sump 0 {vcm}
vsumn xcore.sumn 0 {vcm}
vrefp vrefp 0 pwl(0 {vcm+vref/2} 10n {vcm+vref/2} 11n {vcm+vref/2+0.1})
vrefn vrefn 0 pwl(0 {vcm-vref/2} 30n {vcm-vref/2} 31n {vcm-vref/2+0.1})
voutp outp 0 pwl(0 {vcm} 50n {vcm} 51n {vcm+0.1})
voutn outn 0 pwl(0 {vcm} 70n {vcm} 71n {vcm+0.1})

xcore vdd 0 vinp vinn vrefp vrefn vcm vcmi iota en aoutp aoutn outp outn
+ atop atop_b btop btop_b asum asum_b bsum bsum_b acfo acfo_b bcfo bcfo_b
+ acso acso_b bcso bcso_b ain ain_b adp adp_b adn adn_b adz adz_b
+ bdp bdp_b bdn bdn_b bdz bdz_b dum dum_b rst rst_b p1 p1_b p2 p2_b mdac_core

* switches that the bench sets, each complement following its control
vasum asum 0 0
vacfo acfo 0 0
vacso acso 0 0
vadp adp 0 0
vbsum bsum 0 0
vbcfo bcfo 0 0
vbcso bcso 0 0
vbdp bdp 0 0
basum_b asum_b 0 v={vdd}-v(asum)
bacfo_b acfo_b 0 v={vdd}-v(acfo)
bacso_b acso_b 0 v={vdd}-v(acso)
badp_b adp_b 0 v={vdd}-v(adp)
bbsum_b bsum_b 0 v={vdd}-v(bsum)
bbcfo_b bcfo_b 0 v={vdd}-v(bcfo)
bbcso_b bcso_b 0 v={vdd}-v(bcso)
bbdp_b bdp_b 0 v={vdd}-v(bdp)

* every other switch off
voff off 0 0
von on 0 {vdd}
ratop atop off 1
rbtop btop off 1
rain ain off 1
radn adn off 1
radz adz off 1
rbdn bdn off 1
rbdz bdz off 1
rdum dum off 1
rrst rst off 1
rp1 p1 off 1
rp2 p2 off 1
ratop_b atop_b on 1
rbtop_b btop_b on 1
rain_b ain_b on 1
radn_b adn_b on 1
radz_b adz_b on 1
rbdn_b bdn_b on 1
rbdz_b bdz_b on 1
rdum_b dum_b on 1
rrst_b rst_b on 1
rp1_b p1_b on 1
rp2_b p2_b on 1

.csparam vddval={vdd}
.control
set num_threads=1
save i(vsump) i(vsumn)

* pair A as in amplify, then with Cs held on the outputs
alter @vasum[dc] = $&vddval
alter @vacfo[dc] = $&vddval
alter @vadp[dc] = $&vddval
tran 0.1n 90n
meas tran qs_atp integ i(vsump) from=5n to=25n
meas tran qs_atn integ i(vsumn) from=25n to=45n
meas tran qf_atp integ i(vsump) from=45n to=65n
meas tran qf_atn integ i(vsumn) from=65n to=85n
alter @vadp[dc] = 0
alter @vacso[dc] = $&vddval
tran 0.1n 50n
meas tran qr_atp integ i(vsump) from=5n to=25n
meas tran qr_atn integ i(vsumn) from=25n to=45n
alter @vasum[dc] = 0
alter @vacfo[dc] = 0
alter @vacso[dc] = 0

* pair B
alter @vbsum[dc] = $&vddval
alter @vbcfo[dc] = $&vddval
alter @vbdp[dc] = $&vddval
tran 0.1n 90n
meas tran qs_btp integ i(vsump) from=5n to=25n
meas tran qs_btn integ i(vsumn) from=25n to=45n
meas tran qf_btp integ i(vsump) from=45n to=65n
meas tran qf_btn integ i(vsumn) from=65n to=85n
alter @vbdp[dc] = 0
alter @vbcso[dc] = $&vddval
tran 0.1n 50n
meas tran qr_btp integ i(vsump) from=5n to=25n
meas tran qr_btn integ i(vsumn) from=25n to=45n

* Each measure lives in the plot of its own run.
let ratio_atp = (tran1.qs_atp - tran2.qr_atp)/tran1.qf_atp
let ratio_atn = (tran1.qs_atn - tran2.qr_atn)/tran1.qf_atn
let ratio_btp = (tran3.qs_btp - tran4.qr_btp)/tran3.qf_btp
let ratio_btn = (tran3.qs_btn - tran4.qr_btn)/tran3.qf_btn
let cf_atp_ff = 1e16*tran1.qf_atp
let cf_atn_ff = 1e16*tran1.qf_atn
let cf_btp_ff = 1e16*tran3.qf_btp
let cf_btn_ff = 1e16*tran3.qf_btn
echo "ratio_atp = $&ratio_atp"
echo "ratio_atn = $&ratio_atn"
echo "ratio_btp = $&ratio_btp"
echo "ratio_btn = $&ratio_btn"
echo "cf_atp_ff = $&cf_atp_ff"
echo "cf_atn_ff = $&cf_atn_ff"
echo "cf_btp_ff = $&cf_btp_ff"
echo "cf_btn_ff = $&cf_btn_ff"
.endc
.end

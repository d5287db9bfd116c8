* core_loop: differential loop gain of the MDAC core in amplify, loaded by both comparators
.include ../spice/mdac_core.spice
.include ../build/fixture/bias.spice
.include ../build/fixture/comparator.spice
.include stimulus.spice
.param vdd=1.2 vref=0.4

ven en_s 0 {vdd}
ren en_s en 50
vinp vinp_s 0 {vcm}
vinn vinn_s 0 {vcm}

xbias vdd 0 en iota vcmi porb bias
xcmphi vdd 0 outp outn vth5 vth3 strobe hip hin comparator
xcmplo vdd 0 outp outn vth3 vth5 strobe lop lon comparator
vth5 vth5 0 {vcm+vref/8}
vth3 vth3 0 {vcm-vref/8}
vstrobe strobe 0 0
xcore vdd 0 vinp vinn vrefp vrefn vcm vcmi iota en aoutp aoutn outp outn
+ atop atop_b btop btop_b asum asum_b bsum bsum_b acfo acfo_b bcfo bcfo_b
+ acso acso_b bcso bcso_b ain ain_b adp adp_b adn adn_b adz adz_b
+ bdp bdp_b bdn bdn_b bdz bdz_b dum dum_b rst rst_b p1 p1_b p2 p2_b mdac_core

* amplify: pair A in feedback with D = +1, pair B tracking the output
von_ctl on_ctl 0 {vdd}
voff_ctl off_ctl 0 0
rasum asum on_ctl 1
racfo acfo on_ctl 1
radp adp on_ctl 1
rbtop btop on_ctl 1
rbcfo bcfo on_ctl 1
rbcso bcso on_ctl 1
rp1 p1 on_ctl 1
rasum_b asum_b off_ctl 1
racfo_b acfo_b off_ctl 1
radp_b adp_b off_ctl 1
rbtop_b btop_b off_ctl 1
rbcfo_b bcfo_b off_ctl 1
rbcso_b bcso_b off_ctl 1
rp1_b p1_b off_ctl 1
ratop atop off_ctl 1
rbsum bsum off_ctl 1
racso acso off_ctl 1
rain ain off_ctl 1
radn adn off_ctl 1
radz adz off_ctl 1
rbdp bdp off_ctl 1
rbdn bdn off_ctl 1
rbdz bdz off_ctl 1
rdum dum off_ctl 1
rrst rst off_ctl 1
rp2 p2 off_ctl 1
ratop_b atop_b on_ctl 1
rbsum_b bsum_b on_ctl 1
racso_b acso_b on_ctl 1
rain_b ain_b on_ctl 1
radn_b adn_b on_ctl 1
radz_b adz_b on_ctl 1
rbdp_b bdp_b on_ctl 1
rbdn_b bdn_b on_ctl 1
rbdz_b bdz_b on_ctl 1
rdum_b dum_b on_ctl 1
rrst_b rst_b on_ctl 1
rp2_b p2_b on_ctl 1

* Loop break at the OTA outputs: the + terminal of each series source is the injection node (load side).
vop outp aoutp dc 0 ac 0
von outn aoutn dc 0 ac 0
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0

* The summing nodes and the CMFB control hold charge only. These DC servos behind 1e9 H set their
* operating point and are open at every frequency of interest, so they take no part in the loop.
bdcp dcp 0 v=max(0.1,min(1.1,v(vcmi)-2*(v(outp)-v(outn))))
bdcn dcn 0 v=max(0.1,min(1.1,v(vcmi)+2*(v(outp)-v(outn))))
lsumn dcp xcore.sumn 1e9
lsump dcn xcore.sump 1e9
bcm srv 0 v=max(0.05,min(1.0,v(iota)+20*((v(outp)+v(outn))/2-v(vcm))))
lcm srv xcore.xota.ctrl 1e9

.control
set num_threads=1
option rshunt=1e12
alter @von[acphase] = 180
alter @ion[acphase] = 180
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac dec 20 1k 10g
set voltage_run = $curplot
let vx = (v(outp)-v(outn))/2
let ix = (i(vop)-i(von))/2
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 1k 10g
let vy = (v(outp)-v(outn))/2
let iy = (i(vop)-i(von))/2
let tl = -1/(1-1/(2*({$voltage_run}.ix*vy-{$voltage_run}.vx*iy)+{$voltage_run}.vx+iy))
let tdb = db(tl)
let tph = 180*cph(tl)/pi
meas ac crossing when tdb=0
meas ac phase find tph when tdb=0
meas ac dc_gain find tdb at=1e3
let wrapped = phase-360*floor((phase+180)/360)
let margin = 180+wrapped
let crossing_mhz = crossing/1e6
echo "dm_phase_margin_deg = $&margin"
echo "dm_crossing_mhz = $&crossing_mhz"
echo "dm_loop_gain_db = $&dc_gain"
.endc
.end

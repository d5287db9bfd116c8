* noise: output noise of the MDAC core in transfer and in amplify, and the input-referred budget
* The noise is an estimate from .noise of the held states, because ngspice has no periodic noise analysis
* and its devices are silent in transient.
.include ../spice/mdac_core.spice
.include stimulus.spice
.param vdd=1.2 vref=0.4

ven en_s 0 {vdd}
ren en_s en 50
vinp vinp_s 0 dc {vcm} ac 1
vinn vinn_s 0 {vcm}

xbias vdd 0 en iota vcmi porb bias
xcmphi vdd 0 outp outn vth5 vth3 strobe hip hin comparator
xcmplo vdd 0 outp outn vth3 vth5 strobe lop lon comparator
xladder vdd 0 en vrefp vrefn vth3 vth5 ladder
vstrobe strobe 0 0
xcore vdd 0 vinp vinn vrefp vrefn vcm vcmi iota en outp outn outp outn
+ atop atop_b btop btop_b asum asum_b bsum bsum_b acfo acfo_b bcfo bcfo_b
+ acso acso_b bcso bcso_b ain ain_b adp adp_b adn adn_b adz adz_b
+ bdp bdp_b bdn bdn_b bdz bdz_b dum dum_b rst rst_b p1 p1_b p2 p2_b mdac_core

* switch controls, held in each state; each complement follows its control
vatop atop 0 0
batop_b atop_b 0 v={vdd}-v(atop)
vbtop btop 0 0
bbtop_b btop_b 0 v={vdd}-v(btop)
vasum asum 0 0
basum_b asum_b 0 v={vdd}-v(asum)
vbsum bsum 0 0
bbsum_b bsum_b 0 v={vdd}-v(bsum)
vacfo acfo 0 0
bacfo_b acfo_b 0 v={vdd}-v(acfo)
vbcfo bcfo 0 0
bbcfo_b bcfo_b 0 v={vdd}-v(bcfo)
vacso acso 0 0
bacso_b acso_b 0 v={vdd}-v(acso)
vbcso bcso 0 0
bbcso_b bcso_b 0 v={vdd}-v(bcso)
vain ain 0 0
bain_b ain_b 0 v={vdd}-v(ain)
vadp adp 0 0
badp_b adp_b 0 v={vdd}-v(adp)
vadn adn 0 0
badn_b adn_b 0 v={vdd}-v(adn)
vadz adz 0 0
badz_b adz_b 0 v={vdd}-v(adz)
vbdp bdp 0 0
bbdp_b bdp_b 0 v={vdd}-v(bdp)
vbdn bdn 0 0
bbdn_b bdn_b 0 v={vdd}-v(bdn)
vbdz bdz 0 0
bbdz_b bdz_b 0 v={vdd}-v(bdz)
vdum dum 0 0
bdum_b dum_b 0 v={vdd}-v(dum)
vrst rst 0 0
brst_b rst_b 0 v={vdd}-v(rst)
vp1 p1 0 0
bp1_b p1_b 0 v={vdd}-v(p1)
vp2 p2 0 0
bp2_b p2_b 0 v={vdd}-v(p2)

* The summing nodes and the CMFB control hold charge only. These DC servos behind 1e9 H set their
* operating point and are open at every frequency of interest; they make no noise.
bdcp dcp 0 v=max(0.1,min(1.1,v(vcmi)-2*(v(outp)-v(outn))))
bdcn dcn 0 v=max(0.1,min(1.1,v(vcmi)+2*(v(outp)-v(outn))))
lsumn dcp xcore.sumn 1e9
lsump dcn xcore.sump 1e9
bcm srv 0 v=max(0.05,min(1.0,v(iota)+20*((v(outp)+v(outn))/2-v(vcm))))
lcm srv xcore.xota.ctrl 1e9

* A third comparator, strobed, for the comparator's own noise. A StrongARM has no operating point while it
* decides, so this one is held at the instant of decision: its input sits at the HI threshold, 1e9 H
* inductors pin both integrating nodes at mid-rail and short the latch outputs together, at DC only.
xcmpnoise vdd 0 cninp cninn vth5 vth3 vdd cnop cnon comparator
vcninp cninp 0 dc {vcm+vref/8} ac 1
vcninn cninn 0 {vcm-vref/8}
vcnmid cnmid 0 {vdd/2}
lcnxl cnmid xcmpnoise.xl 1e9
lcnxr cnmid xcmpnoise.xr 1e9
lcnbalance xcmpnoise.ol xcmpnoise.or 1e9

.csparam vddval={vdd}
.control
set num_threads=1
option rshunt=1e12
set controls = ( atop btop asum bsum acfo bcfo acso bcso ain adp adn adz bdp bdn bdz dum rst p1 p2 )
foreach state 1 2
  foreach control $controls
    alter @v{$control}[dc] = 0
  end
  if $state = 1
    set label = transfer
    set on = ( asum acfo acso btop bcfo bcso p1 )
  else
    set label = amplify
    set on = ( asum acfo adz btop bcfo bcso p1 )
  end
  foreach control $on
    alter @v{$control}[dc] = $&vddval
  end
  noise v(outp,outn) vinp dec 20 1k 10g
  let total_uv = 1e6*onoise_total
  echo "noise_{$label}_uv = $&total_uv"
end

* The comparator integrates its input for well under a nanosecond before the latch regenerates, so its
* input-referred noise is taken over a band to 1 GHz.
noise v(xcmpnoise.xl,xcmpnoise.xr) vcninp dec 20 1k 1g
let comparator_noise_uv = 1e6*inoise_total
echo "comparator_noise_uv = $&comparator_noise_uv"
.endc
.end

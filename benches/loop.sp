* loop: differential and common-mode loop gain of the MDAC core in each state in which the OTA closes a loop
.include ../spice/mdac_core.spice
.include stimulus.spice
.param vdd=1.2 vref=0.4

ven en_s 0 {vdd}
ren en_s en 50
vinp vinp_s 0 {vcm}
vinn vinn_s 0 {vcm}

xbias vdd 0 en iota vcmi porb bias
xcmphi vdd 0 outp outn vth5 vth3 strobe hip hin comparator
xcmplo vdd 0 outp outn vth3 vth5 strobe lop lon comparator
xladder vdd 0 en vrefp vrefn vth3 vth5 ladder
vstrobe strobe 0 0
xcore vdd 0 vinp vinn vrefp vrefn vcm vcmi iota en aoutp aoutn outp outn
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

* Loop break at the OTA outputs: the + terminal of each series source is the injection node (load side).
vop outp aoutp dc 0 ac 0
von outn aoutn dc 0 ac 0
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0

* Booster loop breaks. Each booster drives its cascode gate through a 0.4 kohm rppd inside the OTA,
* so a series voltage v is injected as its Norton pair, a current v/R from the booster side to the
* gate side; the shunt current goes into the gate side. The bench's own copy of that resistor gives R.
ivbn1 xcore.xota.bnn xcore.xota.gnn dc 0 ac 0
isbn1 0 xcore.xota.gnn dc 0 ac 0
ivbn2 xcore.xota.bnp xcore.xota.gnp dc 0 ac 0
isbn2 0 xcore.xota.gnp dc 0 ac 0
ivbp1 xcore.xota.bpn xcore.xota.gpn dc 0 ac 0
isbp1 0 xcore.xota.gpn dc 0 ac 0
ivbp2 xcore.xota.bpp xcore.xota.gpp dc 0 ac 0
isbp2 0 xcore.xota.gpp dc 0 ac 0
xrcal rcal 0 0 rppd w=0.5u l=0.5u m=1 b=0
ical 0 rcal dc 0 ac 0

* DC-only servos that set the operating point of the charge-defined nodes. Behind 1e9 H they are
* open at every frequency of interest, so they take no part in the loops.
vtarget target 0 0
bdcp dcp 0 v=max(0.1,min(1.1,v(vcmi)-2*(v(outp)-v(outn)-v(target))))
bdcn dcn 0 v=max(0.1,min(1.1,v(vcmi)+2*(v(outp)-v(outn)-v(target))))
lsumn dcp xcore.sumn 1e9
lsump dcn xcore.sump 1e9
bcm srv 0 v=max(0.05,min(1.0,v(iota)+20*((v(outp)+v(outn))/2-v(vcm))))
lcm srv xcore.xota.ctrl 1e9

* Plates that no closed switch reaches float in some states, where only junction leakage sets them,
* which the operating point does not always find. 1 Gohm to VCMI holds them.
rholdatp xcore.atp vcmi 1g
rholdatn xcore.atn vcmi 1g
rholdasp xcore.asp vcmi 1g
rholdasn xcore.asn vcmi 1g
rholdafp xcore.afp vcmi 1g
rholdafn xcore.afn vcmi 1g
rholdbtp xcore.btp vcmi 1g
rholdbtn xcore.btn vcmi 1g
rholdbsp xcore.bsp vcmi 1g
rholdbsn xcore.bsn vcmi 1g
rholdbfp xcore.bfp vcmi 1g
rholdbfn xcore.bfn vcmi 1g
rholddump xcore.dump vcmi 1g
rholddumn xcore.dumn vcmi 1g

.csparam vddval={vdd}

.control
set num_threads=1
* Direct Newton never converges here and every operating point ends in gmin stepping, so noopiter
* goes there at once, which saves about a sixth of the iterations.
option rshunt=1e12 noopiter
set dmworst = 180
set cmworst = 180
set bstworst = 180

* resistance of the booster break at this corner
alter @ical[acmag] = 1
ac lin 1 1k 1k
let rbreak = real(v(rcal))
alter @ical[acmag] = 0
let ginject = 1/rbreak
set ginject = "$&ginject"
echo "booster_break_ohm = $&rbreak"
set boosters = ( bn1 bn2 bp1 bp2 )
set drives = ( xcore.xota.bnn xcore.xota.bnp xcore.xota.bpn xcore.xota.bpp )
set gates = ( xcore.xota.gnn xcore.xota.gnp xcore.xota.gpn xcore.xota.gpp )
set controls = ( atop btop asum bsum acfo bcfo acso bcso ain adp adn adz bdp bdn bdz dum rst p1 p2 )

* Every state is taken at 0 V and at +-0.4 V differential output. The residue reaches -0.4 V only
* with D = -1, so for that point the amplifying pair's Cs plates go to the opposite references.
set targets = ( 0 0.4 -0.4 )
set tags = ( 0 p400 m400 )
foreach point 1 2 3
  set target = $targets[$point]
  set tag = $tags[$point]
  alter @vtarget[dc] = $target
  set adac = adp
  set bdac = bdp
  if $target < 0
    set adac = adn
    set bdac = bdn
  end

  foreach state 1 2 3 4 5
    foreach control $controls
      alter @v{$control}[dc] = 0
    end
    if $state = 1
      set label = transfer
      set on = ( asum acfo acso btop bcfo bcso p1 )
    end
    if $state = 2
      set label = amplify
      set on = ( asum acfo $adac btop bcfo bcso p1 )
    end
    if $state = 3
      set label = c9
      set on = ( bsum bcfo $bdac atop ain dum p1 )
    end
    if $state = 4
      set label = slot
      set on = ( asum acfo $adac p2 )
    end
    if $state = 5
      set label = hold
      set on = ( bsum bcfo bcso atop acfo acso p1 )
    end
    foreach control $on
      alter @v{$control}[dc] = $&vddval
    end

    * output reached by the servo
    op
    let reached = v(outp)-v(outn)
    let goal = $target
    let miss_mv = 1e3*abs(reached-goal)
    echo "output_{$label}_{$tag}_v = $&reached"
    if miss_mv gt 10
      echo "error: the servo left the output $&miss_mv mV from its target in $label"
    end

    foreach mode 1 2
      if $mode = 1
        set kind = dm
        alter @von[acphase] = 180
        alter @ion[acphase] = 180
      else
        set kind = cm
        alter @von[acphase] = 0
        alter @ion[acphase] = 0
      end
      alter @vop[acmag] = 1
      alter @von[acmag] = 1
      ac dec 20 1k 10g
      set voltage_run = $curplot
      if $mode = 1
        let vx = (v(outp)-v(outn))/2
        let ix = (i(vop)-i(von))/2
      else
        let vx = (v(outp)+v(outn))/2
        let ix = (i(vop)+i(von))/2
      end
      alter @vop[acmag] = 0
      alter @von[acmag] = 0
      alter @iop[acmag] = 1
      alter @ion[acmag] = 1
      ac dec 20 1k 10g
      if $mode = 1
        let vy = (v(outp)-v(outn))/2
        let iy = (i(vop)-i(von))/2
      else
        let vy = (v(outp)+v(outn))/2
        let iy = (i(vop)+i(von))/2
      end
      alter @iop[acmag] = 0
      alter @ion[acmag] = 0
      let tl = -1/(1-1/(2*({$voltage_run}.ix*vy-{$voltage_run}.vx*iy)+{$voltage_run}.vx+iy))
      let tdb = db(tl)
      let tph = 180*cph(tl)/pi
      meas ac crossing when tdb=0
      meas ac phase find tph when tdb=0
      let wrapped = phase-360*floor((phase+180)/360)
      let margin = 180+wrapped
      let crossing_mhz = crossing/1e6
      echo "{$kind}_margin_{$label}_{$tag}_deg = $&margin"
      echo "{$kind}_crossing_{$label}_{$tag}_mhz = $&crossing_mhz"
      if $mode = 1
        if margin lt $dmworst
          set dmworst = "$&margin"
        end
      else
        if margin lt $cmworst
          set cmworst = "$&margin"
        end
      end
    end

    * each booster loop, with the main loop closed as the state leaves it
    foreach k 1 2 3 4
      set booster = $boosters[$k]
      set drive = $drives[$k]
      set gate = $gates[$k]
      alter @iv{$booster}[acmag] = $ginject
      ac dec 20 1k 10g
      set voltage_run = $curplot
      let vx = v($gate)
      let ix = -((v($drive)-v($gate))*$ginject + $ginject)
      alter @iv{$booster}[acmag] = 0
      alter @is{$booster}[acmag] = 1
      ac dec 20 1k 10g
      let vy = v($gate)
      let iy = -((v($drive)-v($gate))*$ginject)
      alter @is{$booster}[acmag] = 0
      let tl = -1/(1-1/(2*({$voltage_run}.ix*vy-{$voltage_run}.vx*iy)+{$voltage_run}.vx+iy))
      let tdb = db(tl)
      let tph = 180*cph(tl)/pi
      let crossing = 0
      meas ac crossing when tdb=0
      meas ac phase find tph when tdb=0
      let wrapped = phase-360*floor((phase+180)/360)
      let margin = 180+wrapped
      * a loop that never crosses 0 dB gets no margin
      if crossing = 0
        let margin = 0
      end
      let crossing_mhz = crossing/1e6
      let lowgain = tdb[0]
      echo "booster_{$booster}_margin_{$label}_{$tag}_deg = $&margin"
      echo "booster_{$booster}_crossing_{$label}_{$tag}_mhz = $&crossing_mhz"
      echo "booster_{$booster}_gain_{$label}_{$tag}_db = $&lowgain"
      if margin lt $bstworst
        set bstworst = "$&margin"
      end
    end
    destroy all
  end
end
echo "dm_phase_margin_deg = $dmworst"
echo "cm_phase_margin_deg = $cmworst"
echo "booster_phase_margin_deg = $bstworst"
.endc
.end

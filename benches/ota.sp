* OTA gain, loop margins, settling and current in the MDAC states
.include ota_fixture.spice

.csparam vddval={vdd}
.control
set num_threads=1
option rshunt=1e12
* open-loop gain, balanced and at +/-0.4 V differential output (each output 0.35 V to 0.75 V)
alter @vfb[dc] = $&vddval
alter @vfbb[dc] = 0
alter @vdac[dc] = $&vddval
alter @vdacb[dc] = 0
alter @vcso[dc] = 0
alter @vcsob[dc] = $&vddval
alter @vtrk[dc] = $&vddval
alter @vtrkb[dc] = 0
alter @vdum[dc] = 0
alter @vdumb[dc] = $&vddval
alter @vp1[dc] = $&vddval
alter @vp1b[dc] = 0
alter @vp2[dc] = 0
alter @vp2b[dc] = $&vddval
alter @vbrkp[acmag] = 1
alter @vbrkn[acmag] = 1
alter @vtarget[dc] = 0
ac dec 20 100 10g
let aol = db((v(oap)-v(oan))/(v(inp)-v(inn)))
meas ac a0_db find aol at=100
meas ac gbw when aol=0
let gbw_mhz = gbw/1e6
echo "gbw_mhz = $&gbw_mhz"
alter @vtarget[dc] = 0.4
ac dec 20 100 10g
let aol = db((v(oap)-v(oan))/(v(inp)-v(inn)))
meas ac a0_high_db find aol at=100
* The output reaches -0.4 V only with D = -1, so the DAC plates swap references for that point.
alter @vtarget[dc] = -0.4
alter @vrefpx[pwl] = [ 0 0.35 300n 0.35 301n 0.55 ]
alter @vrefnx[pwl] = [ 0 0.75 300n 0.75 301n 0.55 ]
ac dec 20 100 10g
let aol = db((v(oap)-v(oan))/(v(inp)-v(inn)))
meas ac a0_low_db find aol at=100
alter @vrefpx[pwl] = [ 0 0.75 300n 0.75 301n 0.55 ]
alter @vrefnx[pwl] = [ 0 0.35 300n 0.35 301n 0.55 ]
let a0_fs_db = ac2.a0_high_db
if a0_low_db lt a0_fs_db
  let a0_fs_db = a0_low_db
end
echo "a0_fs_db = $&a0_fs_db"
alter @vtarget[dc] = 0
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0

* Tian loop gain at the output break in each state, at 0 V and +-0.4 V differential output. The + terminal
* of each series source is the injection node, and the N side takes 180 degrees for differential runs.
* In the states that apply D, -0.4 V takes the swapped references, as for a0_low_db.
set pmworst = 180
set cmworst = 180
set controls = ( fb dac cso trk dum p1 p2 )
set targets = ( 0 0.4 -0.4 )
set tags = ( 0 p400 m400 )
foreach point 1 2 3
  set target = $targets[$point]
  set tag = $tags[$point]
  alter @vtarget[dc] = $target
  foreach state 1 2 3 4 5
    foreach control $controls
      alter @v{$control}[dc] = 0
      alter @v{$control}b[dc] = $&vddval
    end
    set decision = 0
    if $state = 1
      set label = amplify
      set on = ( fb dac trk p1 )
      set decision = 1
    end
    if $state = 2
      set label = transfer
      set on = ( fb cso trk p1 )
    end
    if $state = 3
      set label = c9
      set on = ( fb dac dum p1 )
      set decision = 1
    end
    if $state = 4
      set label = slot
      set on = ( fb dac p2 )
      set decision = 1
    end
    if $state = 5
      set label = wake
      set on = ( fb cso dum p1 )
    end
    foreach control $on
      alter @v{$control}[dc] = $&vddval
      alter @v{$control}b[dc] = 0
    end
    alter @vrefpx[pwl] = [ 0 0.75 300n 0.75 301n 0.55 ]
    alter @vrefnx[pwl] = [ 0 0.35 300n 0.35 301n 0.55 ]
    if $target < 0
      if $decision = 1
        alter @vrefpx[pwl] = [ 0 0.35 300n 0.35 301n 0.55 ]
        alter @vrefnx[pwl] = [ 0 0.75 300n 0.75 301n 0.55 ]
      end
    end

    foreach mode 1 2
      if $mode = 1
        set kind = pm
        set loop = dm
        alter @von[acphase] = 180
        alter @ion[acphase] = 180
      else
        set kind = cm_pm
        set loop = cm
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
      meas ac ugf when tdb=0
      meas ac phase find tph when tdb=0
      let wrapped = phase-360*floor((phase+180)/360)
      let margin = 180+wrapped
      let ugf_mhz = ugf/1e6
      echo "{$kind}_{$label}_{$tag}_deg = $&margin"
      echo "ugf_{$loop}_{$label}_{$tag}_mhz = $&ugf_mhz"
      if $mode = 1
        if margin lt $pmworst
          set pmworst = "$&margin"
        end
      else
        if margin lt $cmworst
          set cmworst = "$&margin"
        end
      end
    end
  end
end
alter @vtarget[dc] = 0
alter @vrefpx[pwl] = [ 0 0.75 300n 0.75 301n 0.55 ]
alter @vrefnx[pwl] = [ 0 0.35 300n 0.35 301n 0.55 ]
echo "pm_deg = $pmworst"
echo "cm_pm_deg = $cmworst"

* full-scale step in the amplify state
alter @vfb[dc] = $&vddval
alter @vfbb[dc] = 0
alter @vdac[dc] = $&vddval
alter @vdacb[dc] = 0
alter @vcso[dc] = 0
alter @vcsob[dc] = $&vddval
alter @vtrk[dc] = $&vddval
alter @vtrkb[dc] = 0
alter @vdum[dc] = 0
alter @vdumb[dc] = $&vddval
alter @vp1[dc] = $&vddval
alter @vp1b[dc] = 0
alter @vp2[dc] = 0
alter @vp2b[dc] = $&vddval
* The step runs on KLU: with the sparse solver the transient stopped with a time step too small a few ns
* in, once the summing and top-plate switches had their wells on VCMI.
option klu
tran 0.2n 400n
let vod = v(outp)-v(outn)
meas tran vbefore find vod at=299n
meas tran vafter find vod at=345n
let settle_error_mv = 1000*abs(vafter-vbefore-0.4)
echo "settle_error_mv = $&settle_error_mv"
let target = vbefore+0.36
meas tran tslew when vod=target rise=1 from=300n
let slew_ns = (tslew-300n)*1e9
echo "slew_ns = $&slew_ns"
meas tran iavg avg i(vdda) from=100n to=290n
let current_ua = -iavg*1e6
echo "current_ua = $&current_ua"
meas tran iotaavg avg i(viota) from=100n to=290n
let iota_ua = iotaavg*1e6
echo "iota_ua = $&iota_ua"
meas tran vcmi_v avg v(vcmi) from=100n to=290n
let outcm = (v(outp)+v(outn))/2
meas tran out_cm_v avg outcm from=100n to=290n

* open-loop gain in amplify against output from -0.45 V to +0.45 V, for the datasheet (make plots); the DAC
* plates follow the sign, and each point prints a line "swing VOUT GAIN_DB"
alter @vfb[dc] = $&vddval
alter @vfbb[dc] = 0
alter @vdac[dc] = $&vddval
alter @vdacb[dc] = 0
alter @vcso[dc] = 0
alter @vcsob[dc] = $&vddval
alter @vbrkp[acmag] = 1
alter @vbrkn[acmag] = 1
foreach target -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45
  if $target < 0
    alter @vrefpx[pwl] = [ 0 0.35 300n 0.35 301n 0.55 ]
    alter @vrefnx[pwl] = [ 0 0.75 300n 0.75 301n 0.55 ]
  else
    alter @vrefpx[pwl] = [ 0 0.75 300n 0.75 301n 0.55 ]
    alter @vrefnx[pwl] = [ 0 0.35 300n 0.35 301n 0.55 ]
  end
  alter @vtarget[dc] = $target
  ac lin 1 100 100
  let swing_db = db((v(oap)-v(oan))/(v(inp)-v(inn)))
  echo "swing $target $&swing_db"
end
.endc
.end

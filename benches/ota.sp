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
* The output reaches -0.4 V only with D = -1, so the DAC plates swap references for that point. With
* D = +1 left in place, an off CSO switch would forward-bias its well by 0.4 V and load the output.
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

* Tian loop gain at the output break in each state. The + terminal of each series
* source is the injection node, and the N side takes 180 degrees for differential runs.
set pmworst = 180
set cmworst = 180

* amplify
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
alter @von[acphase] = 180
alter @ion[acphase] = 180
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac dec 20 1k 10g
let vx = (v(outp)-v(outn))/2
let ix = (i(vop)-i(von))/2
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 1k 10g
let vy = (v(outp)-v(outn))/2
let iy = (i(vop)-i(von))/2
alter @iop[acmag] = 0
alter @ion[acmag] = 0
let tl = -1/(1-1/(2*(ac4.ix*vy-ac4.vx*iy)+ac4.vx+iy))
let tdb = db(tl)
let tph = 180*cph(tl)/pi
meas ac ugf_dm_amplify when tdb=0
meas ac ph_dm_amplify find tph when tdb=0
let phw = ph_dm_amplify-360*floor((ph_dm_amplify+180)/360)
let pm_amplify = 180+phw
echo "pm_amplify_deg = $&pm_amplify"
if pm_amplify lt $pmworst
  set pmworst = "$&pm_amplify"
end
alter @von[acphase] = 0
alter @ion[acphase] = 0
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac dec 20 1k 10g
let vx = (v(outp)+v(outn))/2
let ix = (i(vop)+i(von))/2
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 1k 10g
let vy = (v(outp)+v(outn))/2
let iy = (i(vop)+i(von))/2
alter @iop[acmag] = 0
alter @ion[acmag] = 0
let tl = -1/(1-1/(2*(ac6.ix*vy-ac6.vx*iy)+ac6.vx+iy))
let tdb = db(tl)
let tph = 180*cph(tl)/pi
meas ac ugf_cm_amplify when tdb=0
meas ac ph_cm_amplify find tph when tdb=0
let phw = ph_cm_amplify-360*floor((ph_cm_amplify+180)/360)
let cm_pm_amplify = 180+phw
echo "cm_pm_amplify_deg = $&cm_pm_amplify"
if cm_pm_amplify lt $cmworst
  set cmworst = "$&cm_pm_amplify"
end

* transfer
alter @vfb[dc] = $&vddval
alter @vfbb[dc] = 0
alter @vdac[dc] = 0
alter @vdacb[dc] = $&vddval
alter @vcso[dc] = $&vddval
alter @vcsob[dc] = 0
alter @vtrk[dc] = $&vddval
alter @vtrkb[dc] = 0
alter @vdum[dc] = 0
alter @vdumb[dc] = $&vddval
alter @vp1[dc] = $&vddval
alter @vp1b[dc] = 0
alter @vp2[dc] = 0
alter @vp2b[dc] = $&vddval
alter @von[acphase] = 180
alter @ion[acphase] = 180
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac dec 20 1k 10g
let vx = (v(outp)-v(outn))/2
let ix = (i(vop)-i(von))/2
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 1k 10g
let vy = (v(outp)-v(outn))/2
let iy = (i(vop)-i(von))/2
alter @iop[acmag] = 0
alter @ion[acmag] = 0
let tl = -1/(1-1/(2*(ac8.ix*vy-ac8.vx*iy)+ac8.vx+iy))
let tdb = db(tl)
let tph = 180*cph(tl)/pi
meas ac ugf_dm_transfer when tdb=0
meas ac ph_dm_transfer find tph when tdb=0
let phw = ph_dm_transfer-360*floor((ph_dm_transfer+180)/360)
let pm_transfer = 180+phw
echo "pm_transfer_deg = $&pm_transfer"
if pm_transfer lt $pmworst
  set pmworst = "$&pm_transfer"
end
alter @von[acphase] = 0
alter @ion[acphase] = 0
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac dec 20 1k 10g
let vx = (v(outp)+v(outn))/2
let ix = (i(vop)+i(von))/2
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 1k 10g
let vy = (v(outp)+v(outn))/2
let iy = (i(vop)+i(von))/2
alter @iop[acmag] = 0
alter @ion[acmag] = 0
let tl = -1/(1-1/(2*(ac10.ix*vy-ac10.vx*iy)+ac10.vx+iy))
let tdb = db(tl)
let tph = 180*cph(tl)/pi
meas ac ugf_cm_transfer when tdb=0
meas ac ph_cm_transfer find tph when tdb=0
let phw = ph_cm_transfer-360*floor((ph_cm_transfer+180)/360)
let cm_pm_transfer = 180+phw
echo "cm_pm_transfer_deg = $&cm_pm_transfer"
if cm_pm_transfer lt $cmworst
  set cmworst = "$&cm_pm_transfer"
end

* c9
alter @vfb[dc] = $&vddval
alter @vfbb[dc] = 0
alter @vdac[dc] = $&vddval
alter @vdacb[dc] = 0
alter @vcso[dc] = 0
alter @vcsob[dc] = $&vddval
alter @vtrk[dc] = 0
alter @vtrkb[dc] = $&vddval
alter @vdum[dc] = $&vddval
alter @vdumb[dc] = 0
alter @vp1[dc] = $&vddval
alter @vp1b[dc] = 0
alter @vp2[dc] = 0
alter @vp2b[dc] = $&vddval
alter @von[acphase] = 180
alter @ion[acphase] = 180
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac dec 20 1k 10g
let vx = (v(outp)-v(outn))/2
let ix = (i(vop)-i(von))/2
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 1k 10g
let vy = (v(outp)-v(outn))/2
let iy = (i(vop)-i(von))/2
alter @iop[acmag] = 0
alter @ion[acmag] = 0
let tl = -1/(1-1/(2*(ac12.ix*vy-ac12.vx*iy)+ac12.vx+iy))
let tdb = db(tl)
let tph = 180*cph(tl)/pi
meas ac ugf_dm_c9 when tdb=0
meas ac ph_dm_c9 find tph when tdb=0
let phw = ph_dm_c9-360*floor((ph_dm_c9+180)/360)
let pm_c9 = 180+phw
echo "pm_c9_deg = $&pm_c9"
if pm_c9 lt $pmworst
  set pmworst = "$&pm_c9"
end
alter @von[acphase] = 0
alter @ion[acphase] = 0
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac dec 20 1k 10g
let vx = (v(outp)+v(outn))/2
let ix = (i(vop)+i(von))/2
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 1k 10g
let vy = (v(outp)+v(outn))/2
let iy = (i(vop)+i(von))/2
alter @iop[acmag] = 0
alter @ion[acmag] = 0
let tl = -1/(1-1/(2*(ac14.ix*vy-ac14.vx*iy)+ac14.vx+iy))
let tdb = db(tl)
let tph = 180*cph(tl)/pi
meas ac ugf_cm_c9 when tdb=0
meas ac ph_cm_c9 find tph when tdb=0
let phw = ph_cm_c9-360*floor((ph_cm_c9+180)/360)
let cm_pm_c9 = 180+phw
echo "cm_pm_c9_deg = $&cm_pm_c9"
if cm_pm_c9 lt $cmworst
  set cmworst = "$&cm_pm_c9"
end

* slot
alter @vfb[dc] = $&vddval
alter @vfbb[dc] = 0
alter @vdac[dc] = $&vddval
alter @vdacb[dc] = 0
alter @vcso[dc] = 0
alter @vcsob[dc] = $&vddval
alter @vtrk[dc] = 0
alter @vtrkb[dc] = $&vddval
alter @vdum[dc] = 0
alter @vdumb[dc] = $&vddval
alter @vp1[dc] = 0
alter @vp1b[dc] = $&vddval
alter @vp2[dc] = $&vddval
alter @vp2b[dc] = 0
alter @von[acphase] = 180
alter @ion[acphase] = 180
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac dec 20 1k 10g
let vx = (v(outp)-v(outn))/2
let ix = (i(vop)-i(von))/2
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 1k 10g
let vy = (v(outp)-v(outn))/2
let iy = (i(vop)-i(von))/2
alter @iop[acmag] = 0
alter @ion[acmag] = 0
let tl = -1/(1-1/(2*(ac16.ix*vy-ac16.vx*iy)+ac16.vx+iy))
let tdb = db(tl)
let tph = 180*cph(tl)/pi
meas ac ugf_dm_slot when tdb=0
meas ac ph_dm_slot find tph when tdb=0
let phw = ph_dm_slot-360*floor((ph_dm_slot+180)/360)
let pm_slot = 180+phw
echo "pm_slot_deg = $&pm_slot"
if pm_slot lt $pmworst
  set pmworst = "$&pm_slot"
end
alter @von[acphase] = 0
alter @ion[acphase] = 0
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac dec 20 1k 10g
let vx = (v(outp)+v(outn))/2
let ix = (i(vop)+i(von))/2
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 1k 10g
let vy = (v(outp)+v(outn))/2
let iy = (i(vop)+i(von))/2
alter @iop[acmag] = 0
alter @ion[acmag] = 0
let tl = -1/(1-1/(2*(ac18.ix*vy-ac18.vx*iy)+ac18.vx+iy))
let tdb = db(tl)
let tph = 180*cph(tl)/pi
meas ac ugf_cm_slot when tdb=0
meas ac ph_cm_slot find tph when tdb=0
let phw = ph_cm_slot-360*floor((ph_cm_slot+180)/360)
let cm_pm_slot = 180+phw
echo "cm_pm_slot_deg = $&cm_pm_slot"
if cm_pm_slot lt $cmworst
  set cmworst = "$&cm_pm_slot"
end

* wake
alter @vfb[dc] = $&vddval
alter @vfbb[dc] = 0
alter @vdac[dc] = 0
alter @vdacb[dc] = $&vddval
alter @vcso[dc] = $&vddval
alter @vcsob[dc] = 0
alter @vtrk[dc] = 0
alter @vtrkb[dc] = $&vddval
alter @vdum[dc] = $&vddval
alter @vdumb[dc] = 0
alter @vp1[dc] = $&vddval
alter @vp1b[dc] = 0
alter @vp2[dc] = 0
alter @vp2b[dc] = $&vddval
alter @von[acphase] = 180
alter @ion[acphase] = 180
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac dec 20 1k 10g
let vx = (v(outp)-v(outn))/2
let ix = (i(vop)-i(von))/2
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 1k 10g
let vy = (v(outp)-v(outn))/2
let iy = (i(vop)-i(von))/2
alter @iop[acmag] = 0
alter @ion[acmag] = 0
let tl = -1/(1-1/(2*(ac20.ix*vy-ac20.vx*iy)+ac20.vx+iy))
let tdb = db(tl)
let tph = 180*cph(tl)/pi
meas ac ugf_dm_wake when tdb=0
meas ac ph_dm_wake find tph when tdb=0
let phw = ph_dm_wake-360*floor((ph_dm_wake+180)/360)
let pm_wake = 180+phw
echo "pm_wake_deg = $&pm_wake"
if pm_wake lt $pmworst
  set pmworst = "$&pm_wake"
end
alter @von[acphase] = 0
alter @ion[acphase] = 0
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac dec 20 1k 10g
let vx = (v(outp)+v(outn))/2
let ix = (i(vop)+i(von))/2
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 1k 10g
let vy = (v(outp)+v(outn))/2
let iy = (i(vop)+i(von))/2
alter @iop[acmag] = 0
alter @ion[acmag] = 0
let tl = -1/(1-1/(2*(ac22.ix*vy-ac22.vx*iy)+ac22.vx+iy))
let tdb = db(tl)
let tph = 180*cph(tl)/pi
meas ac ugf_cm_wake when tdb=0
meas ac ph_cm_wake find tph when tdb=0
let phw = ph_cm_wake-360*floor((ph_cm_wake+180)/360)
let cm_pm_wake = 180+phw
echo "cm_pm_wake_deg = $&cm_pm_wake"
if cm_pm_wake lt $cmworst
  set cmworst = "$&cm_pm_wake"
end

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

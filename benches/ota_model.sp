* ota_model: the OTA figures that the converter model takes, gain against output, loop gain and slewing
.include ota_fixture.spice

.csparam vddval={vdd}
.control
set num_threads=1
option rshunt=1e12

* amplify state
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

* open-loop gain at 0 V and at +/-0.4 V differential output (ac1 to ac3)
alter @vbrkp[acmag] = 1
alter @vbrkn[acmag] = 1
alter @vtarget[dc] = 0
ac lin 1 100 100
let aol = db((v(oap)-v(oan))/(v(inp)-v(inn)))
let a0_db = aol
alter @vtarget[dc] = 0.4
ac lin 1 100 100
let aol = db((v(oap)-v(oan))/(v(inp)-v(inn)))
let a0_high_db = aol
* D = -1 for the negative point, as in the ota bench
alter @vtarget[dc] = -0.4
alter @vrefpx[pwl] = [ 0 0.35 300n 0.35 301n 0.55 ]
alter @vrefnx[pwl] = [ 0 0.75 300n 0.75 301n 0.55 ]
ac lin 1 100 100
let aol = db((v(oap)-v(oan))/(v(inp)-v(inn)))
let a0_low_db = aol
alter @vrefpx[pwl] = [ 0 0.75 300n 0.75 301n 0.55 ]
alter @vrefnx[pwl] = [ 0 0.35 300n 0.35 301n 0.55 ]
let a0_fs_db = ac2.a0_high_db
if a0_low_db lt a0_fs_db
  let a0_fs_db = a0_low_db
end
echo "a0_db = $&ac1.a0_db"
echo "a0_fs_db = $&a0_fs_db"
alter @vtarget[dc] = 0
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0

* differential loop gain by Tian's method at the output break, amplify (ac4, ac5)
alter @von[acphase] = 180
alter @ion[acphase] = 180
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac dec 10 1k 1g
let vx = (v(outp)-v(outn))/2
let ix = (i(vop)-i(von))/2
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 10 1k 1g
let vy = (v(outp)-v(outn))/2
let iy = (i(vop)-i(von))/2
alter @iop[acmag] = 0
alter @ion[acmag] = 0
let tl = -1/(1-1/(2*(ac4.ix*vy-ac4.vx*iy)+ac4.vx+iy))
let tdb = db(tl)
meas ac loop_amplify_db find tdb at=1k
meas ac ugf_amplify when tdb=0
let ugf_amplify_mhz = ugf_amplify/1e6
echo "loop_amplify_db = $&loop_amplify_db"
echo "ugf_amplify_mhz = $&ugf_amplify_mhz"

* the same in transfer, both capacitors of the pair in feedback (ac6, ac7)
alter @vdac[dc] = 0
alter @vdacb[dc] = $&vddval
alter @vcso[dc] = $&vddval
alter @vcsob[dc] = 0
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac dec 10 1k 1g
let vx = (v(outp)-v(outn))/2
let ix = (i(vop)-i(von))/2
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 10 1k 1g
let vy = (v(outp)-v(outn))/2
let iy = (i(vop)-i(von))/2
alter @iop[acmag] = 0
alter @ion[acmag] = 0
let tl = -1/(1-1/(2*(ac6.ix*vy-ac6.vx*iy)+ac6.vx+iy))
let tdb = db(tl)
meas ac loop_transfer_db find tdb at=1k
meas ac ugf_transfer when tdb=0
let ugf_transfer_mhz = ugf_transfer/1e6
echo "loop_transfer_db = $&loop_transfer_db"
echo "ugf_transfer_mhz = $&ugf_transfer_mhz"

* Full-scale step in amplify: the DAC plates move 0.4 V at 50 ns. The slew rate is the mean slope
* from 20% to 80% of the step.
alter @vdac[dc] = $&vddval
alter @vdacb[dc] = 0
alter @vcso[dc] = 0
alter @vcsob[dc] = $&vddval
alter @von[acphase] = 0
alter @ion[acphase] = 0
alter @vrefpx[pwl] = [ 0 0.75 50n 0.75 51n 0.55 ]
alter @vrefnx[pwl] = [ 0 0.35 50n 0.35 51n 0.55 ]
* KLU, as in the ota bench: the sparse solver stops this step with a time step too small.
option klu
tran 0.2n 110n
let vod = v(outp)-v(outn)
meas tran vbefore find vod at=49n
meas tran vafter find vod at=105n
let step = vafter-vbefore
let v20 = vbefore+0.2*step
let v80 = vbefore+0.8*step
meas tran t20 when vod=v20 rise=1 from=50n
meas tran t80 when vod=v80 rise=1 from=50n
let slew_v_per_ns = 0.6*step/((t80-t20)*1e9)
echo "step_v = $&step"
echo "slew_v_per_ns = $&slew_v_per_ns"
.endc
.end

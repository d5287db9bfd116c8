* cap_ratio: Cs/Cf of each pair and side by charge transfer, so that a mismatch sample shows its own ratios
.param vdd=1.2 vref=0.4
.param vtop=0.5

xcap atp atn asp asn afp afn btp btn bsp bsn bfp bfn dump dumn vcmi mdac
vcmi vcmi 0 {vtop}

* Each top plate is held by its own source, whose charge is the measure.
vatp atp 0 {vtop}
vatn atn 0 {vtop}
vbtp btp 0 {vtop}
vbtn btn 0 {vtop}

* Every Cs bottom plate steps by 0.4 V at 10 ns and every Cf bottom plate at 30 ns, 1 ns edges.
vcs cs 0 pwl(0 0 10n 0 11n 0.4)
vcf cf 0 pwl(0 0 30n 0 31n 0.4)
vasp asp cs 0
vasn asn cs 0
vbsp bsp cs 0
vbsn bsn cs 0
vafp afp cf 0
vafn afn cf 0
vbfp bfp cf 0
vbfn bfn cf 0
vdump dump 0 0
vdumn dumn 0 0

.control
set num_threads=1
tran 0.1n 40n
let worst = 0
foreach top atp atn btp btn
  meas tran qs_{$top} integ i(v{$top}) from=5n to=25n
  meas tran qf_{$top} integ i(v{$top}) from=25n to=40n
  let ratio = qs_{$top}/qf_{$top}
  let cf_ff = 1e15*qf_{$top}/0.4
  let error_pct = 100*(ratio-1)
  echo "ratio_{$top} = $&ratio"
  echo "cf_{$top}_ff = $&cf_ff"
  if abs(error_pct) gt worst
    let worst = abs(error_pct)
  end
end
echo "ratio_error_pct = $&worst"
.endc
.end

* comparator_trip: trip points of the HI and LO comparators by bisection, one strobe a trial
.param vdd=1.2 vref=0.4 vcm=0.55
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 15n 100n)
rclk clks clk 50

* thresholds as the ladder taps give them
vrefp refps 0 {vcm+vref/8}
vrefn refns 0 {vcm-vref/8}
rrefp refps refp 10
rrefn refns refn 10
crefp refp 0 100n
crefn refn 0 100n

* each comparator has its own differential input, set by the search, onto the OTA-side load
vhip hips 0 {vcm}
vhin hins 0 {vcm}
vlop lops 0 {vcm}
vlon lons 0 {vcm}
rhip hips hip_in 500
rhin hins hin_in 500
rlop lops lop_in 500
rlon lons lon_in 500
chip hip_in 0 0.5p
chin hin_in 0 0.5p
clop lop_in 0 0.5p
clon lon_in 0 0.5p
xhi vdd 0 hip_in hin_in refp refn clk hip hin comparator
xlo vdd 0 lop_in lon_in refn refp clk lop lon comparator

* next stage: one kit gate input per output
xl1 o1 hip vdd 0 sg13g2_inv_1
xl2 o2 hin vdd 0 sg13g2_inv_1
xl3 o3 lop vdd 0 sg13g2_inv_1
xl4 o4 lon vdd 0 sg13g2_inv_1

* The strobe edge stops ngspice at the default tolerance in some mismatch samples.
.option reltol=1e-4

.csparam vddval={vdd}
.csparam vcmval={vcm}
.control
set num_threads=1
save hip lop

* Each trial starts from the operating point with CLK low and strobes once. HI trips between
* 0 and +250 mV, LO between -250 mV and 0; 16 halvings leave 4 uV.
let hi_below = 0
let hi_above = 0.25
let lo_below = -0.25
let lo_above = 0
let trial = 0
while trial < 16
  let hi_try = (hi_below + hi_above)/2
  let lo_try = (lo_below + lo_above)/2
  let v_hip = vcmval + hi_try/2
  let v_hin = vcmval - hi_try/2
  let v_lop = vcmval + lo_try/2
  let v_lon = vcmval - lo_try/2
  alter @vhip[dc] = $&v_hip
  alter @vhin[dc] = $&v_hin
  alter @vlop[dc] = $&v_lop
  alter @vlon[dc] = $&v_lon
  tran 0.1n 24n
  meas tran hi_out find v(hip) at=23n
  meas tran lo_out find v(lop) at=23n
  if hi_out > vddval/2
    let hi_above = hi_try
  else
    let hi_below = hi_try
  end
  if lo_out > vddval/2
    let lo_above = lo_try
  else
    let lo_below = lo_try
  end

  let trial = trial + 1
end

* A search that never saw both decisions ends on its bound.
let trip_hi_mv = 500*(hi_below + hi_above)
let trip_lo_mv = 500*(lo_below + lo_above)
if hi_below = 0
  echo "error: HI decided high at every trial"
end
if hi_above = 0.25
  echo "error: HI never decided high"
end
if lo_below = -0.25
  echo "error: LO decided high at every trial"
end
if lo_above = 0
  echo "error: LO never decided high"
end
echo "trip_hi_mv = $&trip_hi_mv"
echo "trip_lo_mv = $&trip_lo_mv"
.endc
.end

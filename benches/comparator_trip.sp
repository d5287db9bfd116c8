* comparator_trip: trip point of the HI and LO comparators, for mismatch runs
vdd vdd 0 {vdd}
rhalf1 vdd half 1meg
rhalf2 half 0 1meg
vclk clks 0 pulse(0 {vdd} 20n 1n 1n 4n 100n)
rclk clks clk 50

* thresholds as the ladder taps give them
vrefp refps 0 0.60
vrefn refns 0 0.50
rrefp refps refp 10
rrefn refns refn 10
crefp refp 0 100n
crefn refn 0 100n

* One ramp of the differential input from -130 mV to +130 mV over 260 strobes, onto the OTA-side load,
* crosses the LO threshold near -100 mV and the HI threshold near +100 mV.
vip ips 0 pwl(0 0.485 100n 0.485 26.1u 0.615)
vin ins 0 pwl(0 0.615 100n 0.615 26.1u 0.485)
rip ips ip 500
rin ins in 500
cip ip 0 0.5p
cin in 0 0.5p
xhi vdd 0 ip in refp refn clk hip hin comparator
xlo vdd 0 ip in refn refp clk lop lon comparator

* next stage: one kit gate input per output
xl1 o1 hip vdd 0 sg13g2_inv_1
xl2 o2 hin vdd 0 sg13g2_inv_1
xl3 o3 lop vdd 0 sg13g2_inv_1
xl4 o4 lon vdd 0 sg13g2_inv_1

* The strobe edge stops ngspice at the default tolerance in some mismatch samples.
.option reltol=1e-4

.control
set num_threads=1
save half clk hip lop ip in ips ins
tran 1n 26.2u

* The settled input 10 ns before the first strobe that flips each comparator is its trip point.
let vdiff = v(ips) - v(ins)
meas tran t_hi when v(hip)=v(half) rise=1
meas tran t_lo when v(lop)=v(half) rise=1
let at_hi = t_hi - 12n
let at_lo = t_lo - 12n
meas tran trip_hi find vdiff at=$&at_hi
meas tran trip_lo find vdiff at=$&at_lo
let trip_hi_mv = 1e3 * trip_hi
let trip_lo_mv = 1e3 * trip_lo
echo "trip_hi_mv = $&trip_hi_mv"
echo "trip_lo_mv = $&trip_lo_mv"
.endc
.end

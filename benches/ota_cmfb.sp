* OTA common mode with the switched-capacitor CMFB clocked from EN rising

* supplies and references
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
venx enx 0 pwl(0 0 200n 0 201n {vdd})
ren enx en 50
vcmx vcmx 0 0.55
rvcm vcmx vcm 10
cvcm vcm 0 100n

* CMFB phases as phasegen makes them: P1 tracks, P2 inside the decision slot
vp1x p1x 0 pulse(0 {vdd} 202n 1n 1n 90n 100n)
vp1bx p1bx 0 pulse({vdd} 0 202n 1n 1n 90n 100n)
vp2x p2x 0 pulse(0 {vdd} 295n 1n 1n 3n 100n)
vp2bx p2bx 0 pulse({vdd} 0 295n 1n 1n 3n 100n)
rp1 p1x p1 50
rp1b p1bx p1b 50
rp2 p2x p2 50
rp2b p2bx p2b 50

* reset closes the OTA around itself for the first cycle
vrstx rstx 0 pwl(0 0 202n 0 203n {vdd} 290n {vdd} 291n 0)
vrstbx rstbx 0 pwl(0 {vdd} 202n {vdd} 203n 0 290n 0 291n {vdd})
rrst rstx rst 50
rrstb rstbx rstb 50

* bias and OTA
xbias vdd 0 en iota vcmi porb bias
xota vdda 0 inp inn outp outn outp outn vcm iota en p1 p1b p2 p2b ota

* feedback pair, tracking pair and comparator loads
xcfp outp inn cap_cmim w=18.26u l=18.26u
xcsp inn vcmi cap_cmim w=18.26u l=18.26u
xcfn outn inp cap_cmim w=18.26u l=18.26u
xcsn inp vcmi cap_cmim w=18.26u l=18.26u
xtrkp outp vcmi cap_cmim w=25.82u l=25.82u
xtrkn outn vcmi cap_cmim w=25.82u l=25.82u
xcmpp outp 0 cap_cmim w=4.5u l=4.5u
xcmpn outn 0 cap_cmim w=4.5u l=4.5u
xrstp outp inn rst rstb vdd 0 switches
xrstn outn inp rst rstb vdd 0 switches

.control
set num_threads=1
tran 1n 2.2u
let cmerr = 1000*abs((v(outp)+v(outn))/2-0.55)

* output common mode at the end of each P1
let cm_settle_us = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let tk = $k*100n+290n
  meas tran errk find cmerr at=$&tk
  if errk gt 10
    let cm_settle_us = (tk-200n)*1e6
  end
end
let cm_settle_us = cm_settle_us+0.1
echo "cm_settle_us = $&cm_settle_us"

* worst excursion over the last microsecond, P2 glitches included
meas tran cm_error_mv max cmerr from=1.2u to=2.2u
meas tran cm_final_mv find cmerr at=2.19u
.endc
.end

* ota_offset: input offset of the OTA in unity feedback, for mismatch runs
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcm vcm 0 0.55
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

xbias vdd 0 en iota vcmi porb bias
xota vdd 0 inp inn outp outn outp outn vcm iota en p1 p1b p2 p2b ota
cloadp outp 0 1p
cloadn outn 0 1p

* Unity feedback with the inputs held at VCMI: each input follows the opposite output, shifted by VCMI - VCM.
binn inn 0 v=v(outp)-v(vcm)+v(vcmi)
binp inp 0 v=v(outn)-v(vcm)+v(vcmi)

* The CMFB control holds charge only; this DC servo sets it as the clocked CMFB would.
bcm srv 0 v=max(0.05,min(1.0,v(xota.iota)+20*((v(outp)+v(outn))/2-v(vcm))))
rcm srv xota.ctrl 1

.control
set num_threads=1
option rshunt=1e12
op
let offset_mv = 1e3*(v(outp)-v(outn))
let input_cm_v = (v(inp)+v(inn))/2
echo "offset_mv = $&offset_mv"
echo "input_cm_v = $&input_cm_v"
.endc
.end

* OTA with bias and the switch and capacitor loads of the MDAC states, controls held by the bench

* supplies and references
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
ven enx 0 {vdd}
ren enx en 50
vcmx vcmx 0 0.55
rvcm vcmx vcm 10
cvcm vcm 0 100n
vrefpx vrefpx 0 pwl(0 0.75 300n 0.75 301n 0.55)
rrefp vrefpx vrefp 10
vrefnx vrefnx 0 pwl(0 0.35 300n 0.35 301n 0.55)
rrefn vrefnx vrefn 10

* bias and OTA under test
xbias vdd 0 en iota vcmi porb bias
viota iota iotao 0
xota vdda 0 inp inn oap oan outp outn vcm iotao en p1 p1b p2 p2b ota
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

* switch controls
vfb fb 0 {vdd}
vfbb fbb 0 0
vdac dac 0 {vdd}
vdacb dacb 0 0
vcso cso 0 0
vcsob csob 0 {vdd}
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vdum dum 0 0
vdumb dumb 0 {vdd}

* side p feedback pair
xcfop0 outp bfp fb fbb vdd 0 switches
xcfop1 outp bfp fb fbb vdd 0 switches
xcfop2 outp bfp fb fbb vdd 0 switches
xcfop3 outp bfp fb fbb vdd 0 switches
xcsop0 outp bsp cso csob vdd 0 switches
xcsop1 outp bsp cso csob vdd 0 switches
xdacp0 bsp vrefp dac dacb vdd 0 switches
xdacp1 bsp vrefp dac dacb vdd 0 switches
xsump0 topp sump fb fbb vcmi 0 switches
xsump1 topp sump fb fbb vcmi 0 switches
xcfp bfp topp cap_cmim w=18.26u l=18.26u
xcsp bsp topp cap_cmim w=18.26u l=18.26u
* side p tracking pair, dummy and comparators
xtcfp0 outp tfp trk trkb vdd 0 switches
xtcfp1 outp tfp trk trkb vdd 0 switches
xtcfp2 outp tfp trk trkb vdd 0 switches
xtcfp3 outp tfp trk trkb vdd 0 switches
xtcsp0 outp tsp trk trkb vdd 0 switches
xtcsp1 outp tsp trk trkb vdd 0 switches
xttopp0 ttopp vcmi trk trkb vcmi 0 switches
xtcfp tfp ttopp cap_cmim w=18.26u l=18.26u
xtcsp tsp ttopp cap_cmim w=18.26u l=18.26u
xdump0 outp dmp dum dumb vdd 0 switches
xdmp dmp vcmi cap_cmim w=25.82u l=25.82u
xcmpp1 outp 0 cap_cmim w=3.2u l=3.2u
xcmpp2 outp 0 cap_cmim w=3.2u l=3.2u

* side n feedback pair
xcfon0 outn bfn fb fbb vdd 0 switches
xcfon1 outn bfn fb fbb vdd 0 switches
xcfon2 outn bfn fb fbb vdd 0 switches
xcfon3 outn bfn fb fbb vdd 0 switches
xcson0 outn bsn cso csob vdd 0 switches
xcson1 outn bsn cso csob vdd 0 switches
xdacn0 bsn vrefn dac dacb vdd 0 switches
xdacn1 bsn vrefn dac dacb vdd 0 switches
xsumn0 topn sumn fb fbb vcmi 0 switches
xsumn1 topn sumn fb fbb vcmi 0 switches
xcfn bfn topn cap_cmim w=18.26u l=18.26u
xcsn bsn topn cap_cmim w=18.26u l=18.26u
* side n tracking pair, dummy and comparators
xtcfn0 outn tfn trk trkb vdd 0 switches
xtcfn1 outn tfn trk trkb vdd 0 switches
xtcfn2 outn tfn trk trkb vdd 0 switches
xtcfn3 outn tfn trk trkb vdd 0 switches
xtcsn0 outn tsn trk trkb vdd 0 switches
xtcsn1 outn tsn trk trkb vdd 0 switches
xttopn0 ttopn vcmi trk trkb vcmi 0 switches
xtcfn tfn ttopn cap_cmim w=18.26u l=18.26u
xtcsn tsn ttopn cap_cmim w=18.26u l=18.26u
xdumn0 outn dmn dum dumb vdd 0 switches
xdmn dmn vcmi cap_cmim w=25.82u l=25.82u
xcmpn1 outn 0 cap_cmim w=3.2u l=3.2u
xcmpn2 outn 0 cap_cmim w=3.2u l=3.2u

* loop breaks at the OTA inputs (open-loop gain) and outputs (margins, CMFB sense on the load side)
vbrkp inn sump dc 0 ac 0
vbrkn inp sumn dc 0 ac 0 180
vop outp oap dc 0 ac 0
ion 0 outn dc 0 ac 0
iop 0 outp dc 0 ac 0
von outn oan dc 0 ac 0

* DC-only servos, open above a few mHz
vtarget target 0 0
bdcp dcp 0 v=max(0.1,min(1.1,v(vcmi)-2*(v(outp)-v(outn)-v(target))))
bdcn dcn 0 v=max(0.1,min(1.1,v(vcmi)+2*(v(outp)-v(outn)-v(target))))
lip dcp inp 1e9
lin dcn inn 1e9
bcm srv 0 v=max(0.05,min(1.0,v(iotao)+20*((v(outp)+v(outn))/2-0.55)))
lcm srv xota.ctrl 1e9

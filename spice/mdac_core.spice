* mdac_core: OTA, capacitor array and switches of the flip-around stage

* two and four switch units in parallel
* W is the PMOS well: VDD for the switches whose terminals swing with the signal, VCMI for the
* top-plate, summing and reset switches, whose terminals stay near VCMI in normal operation. An over-range
* cycle still lifts one of them up to 0.43 V over VCMI (switch_well row, pending).
.subckt sw2 A B ON ONB W VSS
x1 A B ON ONB W VSS switches
x2 A B ON ONB W VSS switches
.ends sw2

* The feedback switches sit in the loop, so they get four units for about 1.2 kohm at mid-rail at ss.
.subckt sw4 A B ON ONB W VSS
x1 A B ON ONB W VSS sw2
x2 A B ON ONB W VSS sw2
.ends sw4

.subckt mdac_core VDD VSS VINP VINN VREFP VREFN VCM VCMI IOTA EN AOUTP AOUTN OUTP OUTN
+ ATOP ATOP_B BTOP BTOP_B ASUM ASUM_B BSUM BSUM_B ACFO ACFO_B BCFO BCFO_B
+ ACSO ACSO_B BCSO BCSO_B AIN AIN_B ADP ADP_B ADN ADN_B ADZ ADZ_B
+ BDP BDP_B BDN BDN_B BDZ BDZ_B DUM DUM_B RST RST_B P1 P1_B P2 P2_B

* amplifier
* Its outputs AOUTP/AOUTN are pins of their own, joined to OUTP/OUTN one level up, so that the loop
* bench can break both the differential and the common-mode loop there; the CMFB senses OUTP/OUTN.
* The P-side top plates feed the inverting input.
xota VDD VSS SUMN SUMP AOUTP AOUTN OUTP OUTN VCM IOTA EN P1 P1_B P2 P2_B ota

* capacitor array
xcap ATP ATN ASP ASN AFP AFN BTP BTN BSP BSN BFP BFN DUMP DUMN VCMI mdac

* pair A
xatopp VCMI ATP ATOP ATOP_B VCMI VSS switches
xatopn VCMI ATN ATOP ATOP_B VCMI VSS switches
xasump ATP SUMP ASUM ASUM_B VCMI VSS sw2
xasumn ATN SUMN ASUM ASUM_B VCMI VSS sw2
xacfop OUTP AFP ACFO ACFO_B VDD VSS sw4
xacfon OUTN AFN ACFO ACFO_B VDD VSS sw4
xacsop OUTP ASP ACSO ACSO_B VDD VSS sw2
xacson OUTN ASN ACSO ACSO_B VDD VSS sw2
xadpp VREFP ASP ADP ADP_B VDD VSS sw2
xadpn VREFN ASN ADP ADP_B VDD VSS sw2
xadnp VREFN ASP ADN ADN_B VDD VSS sw2
xadnn VREFP ASN ADN ADN_B VDD VSS sw2
xadz ASP ASN ADZ ADZ_B VDD VSS sw2

* input sampling, pair A only
xainsp VINP ASP AIN AIN_B VDD VSS switches
xainfp VINP AFP AIN AIN_B VDD VSS switches
xainsn VINN ASN AIN AIN_B VDD VSS switches
xainfn VINN AFN AIN AIN_B VDD VSS switches

* pair B
xbtopp VCMI BTP BTOP BTOP_B VCMI VSS switches
xbtopn VCMI BTN BTOP BTOP_B VCMI VSS switches
xbsump BTP SUMP BSUM BSUM_B VCMI VSS sw2
xbsumn BTN SUMN BSUM BSUM_B VCMI VSS sw2
xbcfop OUTP BFP BCFO BCFO_B VDD VSS sw4
xbcfon OUTN BFN BCFO BCFO_B VDD VSS sw4
xbcsop OUTP BSP BCSO BCSO_B VDD VSS sw2
xbcson OUTN BSN BCSO BCSO_B VDD VSS sw2
xbdpp VREFP BSP BDP BDP_B VDD VSS sw2
xbdpn VREFN BSN BDP BDP_B VDD VSS sw2
xbdnp VREFN BSP BDN BDN_B VDD VSS sw2
xbdnn VREFP BSN BDN BDN_B VDD VSS sw2
xbdz BSP BSN BDZ BDZ_B VDD VSS sw2

* dummy load for C9
xdump OUTP DUMP DUM DUM_B VDD VSS switches
xdumn OUTN DUMN DUM DUM_B VDD VSS switches

* resets in every gap between feedback pairs
* After an over-range conversion the summing nodes sit up to 0.3 V apart on about 250 fF each, so
* RST needs about 1 kohm for 2 ns or more at ss to leave under 1 mV. The dummy plates are cleared to
* VCM in the same pulse, so a railed C9 leaves nothing for the next one.
xrstp VCMI SUMP RST RST_B VCMI VSS sw2
xrstn VCMI SUMN RST RST_B VCMI VSS sw2
xdclrp VCM DUMP RST RST_B VDD VSS sw2
xdclrn VCM DUMN RST RST_B VDD VSS sw2
.ends mdac_core

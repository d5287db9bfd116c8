* phasegen: phase timing on the switched supply with the logic on it, and standby current
.include ../build/logic_gates.spice
.param vdd=1.2

* supplies: phasegen VDD pin, header, and everything else of the bench
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vddh vddh 0 {vdd}
vcm vcm 0 0.55
rhalf1 vdd half 1meg
rhalf2 half 0 1meg

* switched supply as in the top, with the logic as kit gates on it
xheader vddh 0 en vddl enl header
vmeter vddl vddlp 0
vporb porb 0 {vdd}
xlogic vddl 0 clkg enl porb dp dn sela_l xfer_l ina_l first_l track valid
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 logic
cl9 code9 0 20f
cl8 code8 0 20f
cl7 code7 0 20f
cl6 code6 0 20f
cl5 code5 0 20f
cl4 code4 0 20f
cl3 code3 0 20f
cl2 code2 0 20f
cl1 code1 0 20f
cl0 code0 0 20f
clv valid 0 20f
clt track 0 20f

* CLK at 10 MHz and EN, 50 ohm and 1 ns edges; EN is low first, then falls while CLK is high
vclk clks 0 pulse(0 {vdd} 99.5n 1n 1n 49n 100n)
rclk clks clk 50
ven ens 0 pwl(0 0 250n 0 251n {vdd} 1245n {vdd} 1246n 0)
ren ens en 50
cen en 0 20f

* The modes come from the bench, as the logic on VDDL sets them just after each edge, so that every
* swap is seen in nine cycles; the logic itself runs its wake count meanwhile and loads VDDL as it
* would. Cycles from 300 ns: W9, C0, C1, C2, C3, C4, C5, C6, C9, C0.
vsela selas 0 pwl(0 0 400.5n 0 400.6n {vdd} 500.5n {vdd} 500.6n 0 600.5n 0 600.6n {vdd} 700.5n {vdd} 700.6n 0 800.5n 0 800.6n {vdd} 900.5n {vdd} 900.6n 0 1000.5n 0 1000.6n {vdd} 1100.5n {vdd} 1100.6n 0 1200.5n 0 1200.6n {vdd})
xbsela sela selas vddl 0 sg13g2_buf_1
vxfer xfers 0 pwl(0 {vdd} 500.5n {vdd} 500.6n 0 1200.5n 0 1200.6n {vdd})
xbxfer xfer xfers vddl 0 sg13g2_buf_1
vina inas 0 pwl(0 0 300.5n 0 300.6n {vdd} 400.5n {vdd} 400.6n 0 1100.5n 0 1100.6n {vdd} 1200.5n {vdd} 1200.6n 0)
xbina ina inas vddl 0 sg13g2_buf_1
vfirst firsts 0 pwl(0 0 400.5n 0 400.6n {vdd} 500.5n {vdd} 500.6n 0 1200.5n 0 1200.6n {vdd})
xbfirst first firsts vddl 0 sg13g2_buf_1

* comparators on the OTA output, 500 ohm and 0.5 pF per side
* decisions taken at 500 to 1200 ns: +1, -1, 0, +1, -1, 0, +1, -1
voutp outps 0 pwl(0 0.65 550n 0.65 551n 0.45 650n 0.45 651n 0.55 750n 0.55 751n 0.65 850n 0.65 851n 0.45 950n 0.45 951n 0.55 1050n 0.55 1051n 0.65 1150n 0.65 1151n 0.45)
voutn outns 0 pwl(0 0.45 550n 0.45 551n 0.65 650n 0.65 651n 0.55 750n 0.55 751n 0.45 850n 0.45 851n 0.65 950n 0.65 951n 0.55 1050n 0.55 1051n 0.45 1150n 0.45 1151n 0.65)
routp outps outp 500
routn outns outn 500
coutp outp 0 0.5p
coutn outn 0 0.5p
vth5 vth5s 0 0.60
vth3 vth3s 0 0.50
rth5 vth5s vth5 10
rth3 vth3s vth3 10
cth5 vth5 0 100n
cth3 vth3 0 100n
xhi vdd 0 outp outn vth5 vth3 strobe hip hin comparator
xlo vdd 0 outp outn vth3 vth5 strobe lop lon comparator

xdut vddp vddlp 0 clk en enl sela xfer ina first hip lon
+ clkg strobe dp dn p1 p1_b p2 p2_b atop atop_b btop btop_b asum asum_b bsum bsum_b acfo acfo_b bcfo bcfo_b acso acso_b bcso bcso_b ain ain_b adp adp_b adn adn_b adz adz_b bdp bdp_b bdn bdn_b bdz bdz_b dum dum_b rst rst_b phasegen

* gates of the switch units on every control, lumped (one unit: NMOS 8u ng=4, PMOS 16u ng=8), and 10 fF of wire
xnp1 vcm p1 vcm 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xpp1 vcm p1_b vcm vcm sg13_lv_pmos w=16u l=0.13u ng=8 m=1
cwp1 p1 0 10f
cwp1b p1_b 0 10f
xnp2 vcm p2 vcm 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xpp2 vcm p2_b vcm vcm sg13_lv_pmos w=16u l=0.13u ng=8 m=1
cwp2 p2 0 10f
cwp2b p2_b 0 10f
xnatop vcm atop vcm 0 sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xpatop vcm atop_b vcm vcm sg13_lv_pmos w=32u l=0.13u ng=16 m=1
cwatop atop 0 10f
cwatopb atop_b 0 10f
xnbtop vcm btop vcm 0 sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xpbtop vcm btop_b vcm vcm sg13_lv_pmos w=32u l=0.13u ng=16 m=1
cwbtop btop 0 10f
cwbtopb btop_b 0 10f
xnasum vcm asum vcm 0 sg13_lv_nmos w=32u l=0.13u ng=16 m=1
xpasum vcm asum_b vcm vcm sg13_lv_pmos w=64u l=0.13u ng=32 m=1
cwasum asum 0 10f
cwasumb asum_b 0 10f
xnbsum vcm bsum vcm 0 sg13_lv_nmos w=32u l=0.13u ng=16 m=1
xpbsum vcm bsum_b vcm vcm sg13_lv_pmos w=64u l=0.13u ng=32 m=1
cwbsum bsum 0 10f
cwbsumb bsum_b 0 10f
xnacfo vcm acfo vcm 0 sg13_lv_nmos w=32u l=0.13u ng=16 m=1
xpacfo vcm acfo_b vcm vcm sg13_lv_pmos w=64u l=0.13u ng=32 m=1
cwacfo acfo 0 10f
cwacfob acfo_b 0 10f
xnbcfo vcm bcfo vcm 0 sg13_lv_nmos w=32u l=0.13u ng=16 m=1
xpbcfo vcm bcfo_b vcm vcm sg13_lv_pmos w=64u l=0.13u ng=32 m=1
cwbcfo bcfo 0 10f
cwbcfob bcfo_b 0 10f
xnacso vcm acso vcm 0 sg13_lv_nmos w=32u l=0.13u ng=16 m=1
xpacso vcm acso_b vcm vcm sg13_lv_pmos w=64u l=0.13u ng=32 m=1
cwacso acso 0 10f
cwacsob acso_b 0 10f
xnbcso vcm bcso vcm 0 sg13_lv_nmos w=32u l=0.13u ng=16 m=1
xpbcso vcm bcso_b vcm vcm sg13_lv_pmos w=64u l=0.13u ng=32 m=1
cwbcso bcso 0 10f
cwbcsob bcso_b 0 10f
xnain vcm ain vcm 0 sg13_lv_nmos w=32u l=0.13u ng=16 m=1
xpain vcm ain_b vcm vcm sg13_lv_pmos w=64u l=0.13u ng=32 m=1
cwain ain 0 10f
cwainb ain_b 0 10f
xnadp vcm adp vcm 0 sg13_lv_nmos w=32u l=0.13u ng=16 m=1
xpadp vcm adp_b vcm vcm sg13_lv_pmos w=64u l=0.13u ng=32 m=1
cwadp adp 0 10f
cwadpb adp_b 0 10f
xnadn vcm adn vcm 0 sg13_lv_nmos w=32u l=0.13u ng=16 m=1
xpadn vcm adn_b vcm vcm sg13_lv_pmos w=64u l=0.13u ng=32 m=1
cwadn adn 0 10f
cwadnb adn_b 0 10f
xnadz vcm adz vcm 0 sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xpadz vcm adz_b vcm vcm sg13_lv_pmos w=32u l=0.13u ng=16 m=1
cwadz adz 0 10f
cwadzb adz_b 0 10f
xnbdp vcm bdp vcm 0 sg13_lv_nmos w=32u l=0.13u ng=16 m=1
xpbdp vcm bdp_b vcm vcm sg13_lv_pmos w=64u l=0.13u ng=32 m=1
cwbdp bdp 0 10f
cwbdpb bdp_b 0 10f
xnbdn vcm bdn vcm 0 sg13_lv_nmos w=32u l=0.13u ng=16 m=1
xpbdn vcm bdn_b vcm vcm sg13_lv_pmos w=64u l=0.13u ng=32 m=1
cwbdn bdn 0 10f
cwbdnb bdn_b 0 10f
xnbdz vcm bdz vcm 0 sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xpbdz vcm bdz_b vcm vcm sg13_lv_pmos w=32u l=0.13u ng=16 m=1
cwbdz bdz 0 10f
cwbdzb bdz_b 0 10f
xndum vcm dum vcm 0 sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xpdum vcm dum_b vcm vcm sg13_lv_pmos w=32u l=0.13u ng=16 m=1
cwdum dum 0 10f
cwdumb dum_b 0 10f
xnrst vcm rst vcm 0 sg13_lv_nmos w=48u l=0.13u ng=24 m=1
xprst vcm rst_b vcm vcm sg13_lv_pmos w=96u l=0.13u ng=48 m=1
cwrst rst 0 10f
cwrstb rst_b 0 10f

* The supply switch leaves VDDL floating near 0 V in standby, which the operating point cannot solve
* reliably, so the run starts from rest with the references preset.
.ic v(vth5)=0.6 v(vth3)=0.5 v(vddl)=0

* default tolerance, with a breakpoint every 0.25 ns wherever the circuit switches (benches/edges.py)
.include phasegen_edges.spice
.option klu

.control
set num_threads=1
save vdd half clk en enl vddl strobe vddp#branch vddh#branch vmeter#branch v(xdut.open) p1 p1_b p2 p2_b atop atop_b btop btop_b asum asum_b bsum bsum_b acfo acfo_b bcfo bcfo_b acso acso_b bcso bcso_b ain ain_b adp adp_b adn adn_b adz adz_b bdp bdp_b bdn bdn_b bdz bdz_b dum dum_b rst rst_b
tran 1n 1.3u uic

* standby, CLK running: phasegen's VDD pin, and the header with all of VDDL behind it
meas tran i_standby avg vddp#branch from=100n to=240n
meas tran i_header avg vddh#branch from=100n to=240n
meas tran v_vddl find v(vddl) at=240n
let standby_ua = -i_standby * 1e6
let header_standby_ua = -i_header * 1e6
echo "standby_ua = $&standby_ua"
echo "header_standby_ua = $&header_standby_ua"
echo "vddl_standby_v = $&v_vddl"
meas tran t_enl when v(enl)=v(half) rise=1
let enl_delay_ns = (t_enl - 250.5n) * 1e9
echo "enl_delay_ns = $&enl_delay_ns"

* supply dip while converting
meas tran vdd_level find v(vdd) at=300n
meas tran vddl_min min v(vddl) from=400n to=1200n
let vddl_dip_mv = (vdd_level - vddl_min) * 1e3
echo "vddl_dip_mv = $&vddl_dip_mv"

* every control against the cycle plan, 40 ns into each cycle
compose e_p1 values 1 1 1 1 1 1 1 1 1 1
compose e_p2 values 0 0 0 0 0 0 0 0 0 0
compose e_atop values 1 0 1 0 1 0 1 0 1 0
compose e_btop values 0 1 0 1 0 1 0 1 0 1
compose e_asum values 0 1 0 1 0 1 0 1 0 1
compose e_bsum values 1 0 1 0 1 0 1 0 1 0
compose e_acfo values 0 1 1 1 1 1 1 1 0 1
compose e_bcfo values 1 1 1 1 1 1 1 1 1 1
compose e_acso values 0 1 1 0 1 0 1 0 0 1
compose e_bcso values 1 1 0 1 0 1 0 1 0 1
compose e_ain values 1 0 0 0 0 0 0 0 1 0
compose e_adp values 0 0 0 0 0 1 0 0 0 0
compose e_adn values 0 0 0 1 0 0 0 0 0 0
compose e_adz values 0 0 0 0 0 0 0 1 0 0
compose e_bdp values 0 0 1 0 0 0 0 0 1 0
compose e_bdn values 0 0 0 0 0 0 1 0 0 0
compose e_bdz values 0 0 0 0 1 0 0 0 0 0
compose e_dum values 1 0 0 0 0 0 0 0 1 0
compose e_rst values 0 0 0 0 0 0 0 0 0 0

* Timing at each of the nine edges from 400 ns. At an edge every control that was on goes off (top
* plates, then bottoms, then the feedback pair at the end of the slot) and the next cycle's controls
* come on together, so each gap is the first rise less the last fall. The slot runs from the edge
* to the release of the feedback pair, and RST must fit between that release and the next closing.
let slot_ns = 100
let decide_ns = 100
let gap_ns = 100
let gap_max_ns = 0
let swap_gap_ns = 100
let p1_p2_gap_ns = 100
let top_to_bottom_ns = 100
let rst_margin_ns = 100
let rst_width_ns = 100
let k = 1
while k lt 10
  let te = 300n + 100n * k
  let km = k - 1
  let tw = te + 0.5n
  let off_last = 0
  let on_first = 1
  foreach c atop btop asum bsum acfo bcfo acso bcso ain adp adn adz bdp bdn bdz dum
    let was_on = e_{$c}[km]
    if was_on eq 1
      meas tran t_off when v($c)=v(half) fall=1 td=$&tw
      let off_last = t_off gt off_last ? t_off : off_last
    end
    let now_on = e_{$c}[k]
    if now_on eq 1
      meas tran t_on when v($c)=v(half) rise=1 td=$&tw
      let on_first = t_on lt on_first ? t_on : on_first
    end
  end
  let g = (on_first - off_last) * 1e9
  let gap_ns = g lt gap_ns ? g : gap_ns
  let gap_max_ns = g gt gap_max_ns ? g : gap_max_ns

  let t_release = 0
  let t_close = 0
  foreach c asum bsum
    let was_on = e_{$c}[km]
    if was_on eq 1
      meas tran t_off when v($c)=v(half) fall=1 td=$&tw
      let t_release = t_off
    end
    let now_on = e_{$c}[k]
    if now_on eq 1
      meas tran t_on when v($c)=v(half) rise=1 td=$&tw
      let t_close = t_on
    end
  end
  let s = (t_release - te) * 1e9
  let slot_ns = s lt slot_ns ? s : slot_ns
  let s = (t_close - t_release) * 1e9
  let swap_gap_ns = s lt swap_gap_ns ? s : swap_gap_ns
  meas tran t_strobe when v(strobe)=v(half) rise=1 td=$&tw
  meas tran t_latch when v(xdut.open)=v(half) fall=1 td=$&tw
  let s = (t_latch - t_strobe) * 1e9
  let decide_ns = s lt decide_ns ? s : decide_ns

  meas tran t_p1_off when v(p1)=v(half) fall=1 td=$&tw
  meas tran t_p2_on when v(p2)=v(half) rise=1 td=$&tw
  meas tran t_p2_off when v(p2)=v(half) fall=1 td=$&tw
  meas tran t_p1_on when v(p1)=v(half) rise=1 td=$&tw
  let s = (t_p2_on - t_p1_off) * 1e9
  let p1_p2_gap_ns = s lt p1_p2_gap_ns ? s : p1_p2_gap_ns
  let s = (t_p1_on - t_p2_off) * 1e9
  let p1_p2_gap_ns = s lt p1_p2_gap_ns ? s : p1_p2_gap_ns

  foreach c atop btop
    let was_on = e_{$c}[km]
    if was_on eq 1
      meas tran t_top when v($c)=v(half) fall=1 td=$&tw
    end
  end
  foreach c acfo bcfo acso bcso ain dum
    let was_on = e_{$c}[km]
    if was_on eq 1
      meas tran t_off when v($c)=v(half) fall=1 td=$&tw
      let s = (t_off - t_top) * 1e9
      let top_to_bottom_ns = s lt top_to_bottom_ns ? s : top_to_bottom_ns
    end
  end

  meas tran t_rst_on when v(rst)=v(half) rise=1 td=$&tw
  meas tran t_rst_off when v(rst)=v(half) fall=1 td=$&tw
  let s = (t_rst_on - t_release) * 1e9
  let rst_margin_ns = s lt rst_margin_ns ? s : rst_margin_ns
  let s = (t_close - t_rst_off) * 1e9
  let rst_margin_ns = s lt rst_margin_ns ? s : rst_margin_ns
  let s = (t_rst_off - t_rst_on) * 1e9
  let rst_width_ns = s lt rst_width_ns ? s : rst_width_ns
  let k = k + 1
end
let gap_ns = p1_p2_gap_ns lt gap_ns ? p1_p2_gap_ns : gap_ns
echo "slot_ns = $&slot_ns"
echo "decide_ns = $&decide_ns"
echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "p1_p2_gap_ns = $&p1_p2_gap_ns"
echo "swap_gap_ns = $&swap_gap_ns"
echo "top_to_bottom_ns = $&top_to_bottom_ns"
echo "rst_width_ns = $&rst_width_ns"
echo "rst_margin_ns = $&rst_margin_ns"

* skew between X and X_B, first rise and first fall of every control once clocked
let skew_ns = 0
foreach c p1 p2 atop btop asum bsum acfo bcfo acso bcso ain adp adn adz bdp bdn bdz dum rst
  meas tran t_x when v($c)=v(half) rise=1 td=290n
  meas tran t_xb when v({$c}_b)=v(half) fall=1 td=290n
  let s = abs(t_x - t_xb) * 1e9
  let skew_ns = s gt skew_ns ? s : skew_ns
  meas tran t_x when v($c)=v(half) fall=1 td=290n
  meas tran t_xb when v({$c}_b)=v(half) rise=1 td=290n
  let s = abs(t_x - t_xb) * 1e9
  let skew_ns = s gt skew_ns ? s : skew_ns
end
echo "skew_ns = $&skew_ns"

* current while converting, both supply pins of phasegen
meas tran i_vdd avg vddp#branch from=400n to=1200n
meas tran i_vddl avg vmeter#branch from=400n to=1200n
let active_ua = (i_vddl - i_vdd) * 1e6
echo "active_ua = $&active_ua"

* every control against the cycle plan, and off before EN and after it falls
let state_errors = 0
foreach c p1 p2 atop btop asum bsum acfo bcfo acso bcso ain adp adn adz bdp bdn bdz dum rst
  let k = 0
  while k lt 10
    let ts = 340n + 100n * k
    meas tran x find v($c) at=$&ts
    meas tran xb find v({$c}_b) at=$&ts
    meas tran vth find v(half) at=$&ts
    let want = e_{$c}[k]
    let state_errors = state_errors + ((x gt vth) ne want) + ((xb gt vth) eq want)
    let k = k + 1
  end
  foreach t 240n 1290n
    meas tran x find v($c) at=$t
    meas tran xb find v({$c}_b) at=$t
    let state_errors = state_errors + (x gt vth) + (xb lt vth)
  end
end
echo "state_errors = $&state_errors"
.endc
.end

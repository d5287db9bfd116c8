* common bench stimulus: supply, references through 10 ohm and 100 nF, CLK and EN through 50 ohm with 1 ns edges
.param vcm=0.55 duty=0.5

vsupply vdd 0 {vdd}

vrefp_source refp_s 0 {vcm+vref/2}
rrefp refp_s vrefp 10
crefp vrefp 0 100n
vrefn_source refn_s 0 {vcm-vref/2}
rrefn refn_s vrefn 10
crefn vrefn 0 100n
vcm_source vcm_s 0 {vcm}
rvcm vcm_s vcm 10
cvcm vcm 0 100n

vclock clk_s 0 pulse(0 {vdd} 0 1n 1n {duty*100n-1n} 100n)
rclock clk_s clk 50

rinp vinp_s vinp 500
rinn vinn_s vinn 500

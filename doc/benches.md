# Benches

Every bench is a plain ngspice deck under `benches/` that prints `name = number`, run by `signoff sim` for one
corner or by `signoff run` for every row. The whole-converter benches feed VIN through 500 ohm per side,
the references through 10 ohm with 100 nF, and CLK and EN through 50 ohm with 1 ns edges, and load the
outputs with 20 fF.

| Bench | Rows | Circuit | Stimulus and measurement |
|---|---|---|---|
| converter | dc_codes_typical, dc_codes | whole IP, logic by d_cosim | one wake-up, 16 DC inputs at -0.3700 + k x 0.04933 V; `measure/converter.py` pairs the nth VALID with the nth TRACK pulse and fits a line through the end codes |
| overload | overload_recovery | whole IP, logic by d_cosim | one wake-up, then 0 V, +0.45 V, 0 V, -0.45 V and 0 V, one a conversion; `measure/overload.py` pairs VALIDs with TRACK pulses and prints the worst distance of a 0 V code after an over-range input from the first 0 V code |
| phasegen | phasegen_slot, phasegen_gap | phasegen on the header's VDDL with the logic as kit gates on it, comparators, switch gates lumped | nine edges with the modes from the bench; the slot from the edge to the release of the feedback pair, the smallest gap between a control going off and another coming on (and between P1 and P2), the VDDL dip, and standby on both pins |
| wakeup | wakeup, wakeup_stretch, vcmi_settle | whole IP, logic by d_cosim | EN edge with VIN at +0.2963 V; `measure/wakeup.py` finds the first code after which every code stays within 2 LSB of the settled one; VCMI at the first TRACK falling edge against the last |
| residue | residue_error, vcmi_step, sum_cm | MDAC core with bias, ladder, comparators and phasegen, modes from the bench, and an unloaded copy of the bias | output steps from -0.4 V to +0.4 V and back in amplify, read 45 ns after the feedback pair closes; VCMI peak to peak within each of C0 to C5; summing-node common mode against the unloaded VCMI 45 ns into each amplify phase |
| loop | ota_phase_margin, cm_phase_margin, booster_phase_margin | MDAC core held in transfer, amplify, C9, decision slot and wake hold | Tian's method at the OTA outputs, differential and common-mode injection, and at each of the four booster outputs through the rppd in front of its cascode gate; the worst margin of each kind |
| ota | ota_gain_fs | OTA with bias and the MDAC switch loads, states held by the bench | DC gain at 0 and at +-0.4 V differential output (the DAC plates follow the sign, as they do in the converter), GBW, margins, a full-scale step and the supply current |
| standby | standby_current | whole IP, logic as kit gates, EN low, CLK running | supply and reference currents averaged over 1 us |
| power | power | whole IP, logic as kit gates | power of every source over one conversion after wake-up (2 to 3 us) |
| startup | bias_startup | bias loaded by the OTA | supply ramp with EN high, then EN low and high; worst time to 1% of the final bias current |
| logic | logic_bench, logic_reset | RTL in Verilator and Icarus | self-checking bench against `model/correction.py`, and the reset test |

The core's own configuration, signoff/mdac_core.toml, has one bench: `core_loop`, the differential loop of the
extracted MDAC core in amplify with both comparators and the switches' output wells as load (row
ota_phase_margin of that configuration).

Block benches carry no row and are run while designing: `switch_ron`, `ota_cmfb`, `comparator`, `ladder`,
`logic_standby`, `overload_core` (the over-range recovery on the MDAC core alone, about 6 minutes a run), `noise`
(.noise of the held transfer and amplify states), `cap_ratio` (Cs/Cf of each pair and side by charge transfer),
`comparator_trip` (trip points of the HI and LO comparators on a slow ramp) and `ota_offset` (input offset in
unity feedback).

## Simulation settings

The whole-circuit decks (converter, wakeup, overload, power, standby) start from rest with uic and run at
reltol = 1e-4. At the default tolerance ngspice stops with "timestep too small" where the switched supply and
phasegen power up and, at some corners, where the comparators are strobed (doc/failures.md). The decks with
the co-simulated logic set `xtrtol = 7`: ngspice otherwise lowers trtol to 1 for the whole circuit as soon as
XSPICE devices are present. Their step cap is 2 ns.

The two settings were compared once on the same circuit, the converter deck at tt_27C_1v20 (commit 02e2f51,
the 16-input deck of 18.6 us), each run alone on one thread beside other work:

| Setting | ngspice CPU | Codes |
|---|---|---|
| reltol 1e-4, trtol lowered to 1, step cap 1 ns (before) | 2750 s, 174,340 accepted and 71,819 rejected time points | code_error_lsb 0.867 |
| reltol 1e-4, xtrtol 7, step cap 2 ns (now) | about 1576 s (26 min wall at full load of one core) | code_error_lsb 0.867 |

Fifteen of the 16 codes were equal, and the code of +0.22196 V read 797 before and 796 now. The figure did not
move.

## Mismatch

Runs of `signoff sim signoff/ascycle.toml BENCH --corner tt_27C_1v20 --samples 30` (seeds 1 to 30) on the
schematic of each block: the comparator and the capacitor array as they stand since commit 12f7483, the OTA as
of commit f78285b.

| Bench | Figure | Mean | Sigma | Worst of 30 |
|---|---|---|---|---|
| comparator_trip | HI trip point | 112.9 mV | 7.9 mV | 126.1 mV (29 samples; in sample 14 HI had not tripped at +130 mV, the end of the ramp) |
| comparator_trip | LO trip point | -114.4 mV | 7.0 mV | -125.9 mV |
| ota_offset | OTA input offset | -0.38 mV | 1.26 mV | 2.93 mV |
| cap_ratio | Cs/Cf, pair A, P side | 1 | 0.083% | 0.19% |
| cap_ratio | Cs/Cf, pair A, N side | 1 | 0.074% | 0.13% |
| cap_ratio | Cs/Cf, pair B, P side | 1 | 0.094% | 0.23% |
| cap_ratio | Cs/Cf, pair B, N side | 1 | 0.065% | 0.14% |

Both trip points sit about 13 mV outside the nominal +/-100 mV, which is the kickback of the two comparators
into the 500 ohm and 0.5 pF source of the bench. The worst trip point is 26 mV (or beyond 30 mV in sample 14)
from nominal, well inside the +/-100 mV that the 1.5-bit redundancy absorbs. The LO comparator also decided
both ways on successive strobes over about 15 mV below its trip point in the nominal run. The ratio spread
matches cmim's 1% over the root of the area: four 82 um2 units per capacitor give 0.055% for each, and 0.078%
for the ratio. In the first comparator_trip run, at the default tolerance, 16 of 30 samples stopped with
"timestep too small" at a strobe edge, so the bench runs at reltol = 1e-4; that run of 30 is the one in the table.

<!-- crossings begin: written by measure/sweep_table.py from `make crossings` -->

| Bench | Corner | Printed |
|---|---|---|
| residue | ss_85C_1v08 | close2=1.3172e-06, close4=1.5172e-06, out2=0.43227, ref2=0.39985, out4=-0.44745, ref4=0.39984, start2=-0.39919, out2_25=0.38435, out2_90=0.33124, start4=0.39984, error_mv=47.614, error_up_mv=32.419, error_down_mv=47.614, step_up_from_v=-0.39919, step_down_from_v=0.39984, vhigh=0.54958..0.56265, vlow=0.53065..0.54625, closek=1.1172e-06..1.6172e-06, cmk=0.0017656..0.04107, tailk=0.18171..0.2305, vcmi_step_mv=28.019, sum_cm_error_mv=41.07, tail_min_mv=181.71, vcmi_design=0.54822 |
| residue | ff_85C_1v08 | close2=1.3109e-06, close4=1.5109e-06, out2=0.39911, ref2=0.39982, out4=-0.39709, ref4=0.3998, start2=-0.39907, out2_25=0.4575, out2_90=0.40009, start4=0.39994, error_mv=2.7147, error_up_mv=0.7097, error_down_mv=2.7147, step_up_from_v=-0.39908, step_down_from_v=0.39994, vhigh=0.44992..0.46092, vlow=0.43125..0.44517, closek=1.1109e-06..1.6109e-06, cmk=0.0096646..0.025862, tailk=0.18734..0.21973, vcmi_step_mv=25.927, sum_cm_error_mv=25.862, tail_min_mv=187.34, vcmi_design=0.4473 |
| residue | ff_0C_1v32 | close2=1.3067e-06, close4=1.5067e-06, out2=0.39999, ref2=0.39982, out4=-0.39919, ref4=0.3998, start2=-0.39974, out2_25=0.40899, out2_90=0.40012, start4=0.40075, error_mv=0.6103, error_up_mv=0.1741, error_down_mv=0.6103, step_up_from_v=-0.39974, step_down_from_v=0.40075, vhigh=0.53551..0.54597, vlow=0.5187..0.53036, closek=1.1067e-06..1.6067e-06, cmk=0.0015325..0.025568, tailk=0.21459..0.24304, vcmi_step_mv=23.819, sum_cm_error_mv=25.568, tail_min_mv=214.59, vcmi_design=0.53334 |
| residue | ss_0C_1v08_bcs | close2=1.3126e-06, close4=1.5126e-06, out2=0.39978, ref2=0.39982, out4=-0.39605, ref4=0.3998, start2=-0.40011, out2_25=0.45921, out2_90=0.39919, start4=0.39903, error_mv=3.7493, error_up_mv=0.0417, error_down_mv=3.7493, step_up_from_v=-0.40011, step_down_from_v=0.39903, vhigh=0.58199..0.59347, vlow=0.56348..0.57681, closek=1.1126e-06..1.6126e-06, cmk=0.0039443..0.02257, tailk=0.17099..0.20169, vcmi_step_mv=27.234, sum_cm_error_mv=22.57, tail_min_mv=170.99, vcmi_design=0.58013 |
| residue | ff_85C_1v32_wcs | close2=1.3099e-06, close4=1.5099e-06, out2=0.40171, ref2=0.39985, out4=-0.401, ref4=0.39983, start2=-0.3994, out2_25=0.42148, out2_90=0.39992, start4=0.40005, error_mv=1.8617, error_up_mv=1.8617, error_down_mv=1.1643, step_up_from_v=-0.3994, step_down_from_v=0.40005, vhigh=0.44513..0.45395, vlow=0.42924..0.44151, closek=1.1099e-06..1.6099e-06, cmk=0.0068738..0.019843, tailk=0.20619..0.22936, vcmi_step_mv=20.686, sum_cm_error_mv=19.843, tail_min_mv=206.19, vcmi_design=0.44284 |
| residue | ss_85C_1v08_bcs | close2=1.3152e-06, close4=1.5152e-06, out2=0.39944, ref2=0.39982, out4=-0.39633, ref4=0.3998, start2=-0.39916, out2_25=0.46597, out2_90=0.33811, start4=0.39999, error_mv=3.477, error_up_mv=0.3863, error_down_mv=3.477, step_up_from_v=-0.39916, step_down_from_v=0.39999, vhigh=0.56567..0.57818, vlow=0.54677..0.56108, closek=1.1152e-06..1.6152e-06, cmk=0.0010951..0.029919, tailk=0.1897..0.22957, vcmi_step_mv=28.697, sum_cm_error_mv=29.919, tail_min_mv=189.7, vcmi_design=0.56385 |
| loop | ss_85C_1v08 | booster_break_ohm=414.71, crossing=1.6318e+07..4.6538e+07, phase=-125.46..-86.916, dm_margin_transfer_deg=77.629, dm_crossing_transfer_mhz=46.456, cm_margin_transfer_deg=93.038, cm_crossing_transfer_mhz=17.852, booster_bn1_margin_transfer_deg=69.221, booster_bn1_crossing_transfer_mhz=26.314, booster_bn1_gain_transfer_db=25.931, booster_bn2_margin_transfer_deg=70.372, booster_bn2_crossing_transfer_mhz=23.415, booster_bn2_gain_transfer_db=25.953, booster_bp1_margin_transfer_deg=56.733, booster_bp1_crossing_transfer_mhz=28.964, booster_bp1_gain_transfer_db=28.8, booster_bp2_margin_transfer_deg=54.543, booster_bp2_crossing_transfer_mhz=28.562, booster_bp2_gain_transfer_db=28.803, dm_margin_amplify_deg=80.631, dm_crossing_amplify_mhz=26.951, cm_margin_amplify_deg=92.259, cm_crossing_amplify_mhz=16.318, booster_bn1_margin_amplify_deg=69.274, booster_bn1_crossing_amplify_mhz=26.266, booster_bn1_gain_amplify_db=25.942, booster_bn2_margin_amplify_deg=70.391, booster_bn2_crossing_amplify_mhz=23.389, booster_bn2_gain_amplify_db=25.961, booster_bp1_margin_amplify_deg=57.101 and 56 more |
| loop | ff_85C_1v08 | booster_break_ohm=363.36, crossing=1.6552e+07..4.7292e+07, phase=-124.93..-88.593, dm_margin_transfer_deg=72.871, dm_crossing_transfer_mhz=47.087, cm_margin_transfer_deg=91.399, cm_crossing_transfer_mhz=17.722, booster_bn1_margin_transfer_deg=68.545, booster_bn1_crossing_transfer_mhz=29.568, booster_bn1_gain_transfer_db=25.403, booster_bn2_margin_transfer_deg=69.907, booster_bn2_crossing_transfer_mhz=26.172, booster_bn2_gain_transfer_db=25.427, booster_bp1_margin_transfer_deg=57.151, booster_bp1_crossing_transfer_mhz=30.599, booster_bp1_gain_transfer_db=28.925, booster_bp2_margin_transfer_deg=55.072, booster_bp2_crossing_transfer_mhz=30.197, booster_bp2_gain_transfer_db=28.928, dm_margin_amplify_deg=77.064, dm_crossing_amplify_mhz=28.618, cm_margin_amplify_deg=90.538, cm_crossing_amplify_mhz=16.552, booster_bn1_margin_amplify_deg=68.641, booster_bn1_crossing_amplify_mhz=29.504, booster_bn1_gain_amplify_db=25.414, booster_bn2_margin_amplify_deg=69.948, booster_bn2_crossing_amplify_mhz=26.137, booster_bn2_gain_amplify_db=25.436, booster_bp1_margin_amplify_deg=57.665 and 56 more |
| loop | ff_0C_1v32 | booster_break_ohm=371.12, crossing=2.6378e+07..7.596e+07, phase=-134.27..-89.735, dm_margin_transfer_deg=75.111, dm_crossing_transfer_mhz=74.745, cm_margin_transfer_deg=90.259, cm_crossing_transfer_mhz=27.764, booster_bn1_margin_transfer_deg=65.701, booster_bn1_crossing_transfer_mhz=40.796, booster_bn1_gain_transfer_db=26.242, booster_bn2_margin_transfer_deg=66.662, booster_bn2_crossing_transfer_mhz=36.414, booster_bn2_gain_transfer_db=26.263, booster_bp1_margin_transfer_deg=48.441, booster_bp1_crossing_transfer_mhz=52.685, booster_bp1_gain_transfer_db=32.522, booster_bp2_margin_transfer_deg=45.745, booster_bp2_crossing_transfer_mhz=52.042, booster_bp2_gain_transfer_db=32.526, dm_margin_amplify_deg=81.305, dm_crossing_amplify_mhz=43.87, cm_margin_amplify_deg=89.255, cm_crossing_amplify_mhz=26.378, booster_bn1_margin_amplify_deg=65.732, booster_bn1_crossing_amplify_mhz=40.742, booster_bn1_gain_amplify_db=26.249, booster_bn2_margin_amplify_deg=66.682, booster_bn2_crossing_amplify_mhz=36.388, booster_bn2_gain_amplify_db=26.267, booster_bp1_margin_amplify_deg=48.748 and 56 more |
| loop | ss_0C_1v08_bcs | booster_break_ohm=371.12, crossing=2.2217e+07..7.242e+07, phase=-131.93..-84.972, dm_margin_transfer_deg=74.159, dm_crossing_transfer_mhz=71.99, cm_margin_transfer_deg=94.92, cm_crossing_transfer_mhz=24.039, booster_bn1_margin_transfer_deg=66.633, booster_bn1_crossing_transfer_mhz=37.206, booster_bn1_gain_transfer_db=26.282, booster_bn2_margin_transfer_deg=67.854, booster_bn2_crossing_transfer_mhz=33.017, booster_bn2_gain_transfer_db=26.305, booster_bp1_margin_transfer_deg=50.414, booster_bp1_crossing_transfer_mhz=44.522, booster_bp1_gain_transfer_db=30.457, booster_bp2_margin_transfer_deg=48.072, booster_bp2_crossing_transfer_mhz=43.81, booster_bp2_gain_transfer_db=30.462, dm_margin_amplify_deg=79.006, dm_crossing_amplify_mhz=42.459, cm_margin_amplify_deg=94.142, cm_crossing_amplify_mhz=22.217, booster_bn1_margin_amplify_deg=66.641, booster_bn1_crossing_amplify_mhz=37.147, booster_bn1_gain_amplify_db=26.296, booster_bn2_margin_amplify_deg=67.852, booster_bn2_crossing_amplify_mhz=32.99, booster_bn2_gain_amplify_db=26.315, booster_bp1_margin_amplify_deg=50.697 and 56 more |
| loop | ff_85C_1v32_wcs | booster_break_ohm=414.71, crossing=1.7625e+07..5.0447e+07, phase=-126.64..-90.158, dm_margin_transfer_deg=76.99, dm_crossing_transfer_mhz=44.377, cm_margin_transfer_deg=89.839, cm_crossing_transfer_mhz=18.898, booster_bn1_margin_transfer_deg=69.08, booster_bn1_crossing_transfer_mhz=26.071, booster_bn1_gain_transfer_db=25.949, booster_bn2_margin_transfer_deg=70.179, booster_bn2_crossing_transfer_mhz=23.233, booster_bn2_gain_transfer_db=25.967, booster_bp1_margin_transfer_deg=55.78, booster_bp1_crossing_transfer_mhz=29.422, booster_bp1_gain_transfer_db=30.965, booster_bp2_margin_transfer_deg=53.416, booster_bp2_crossing_transfer_mhz=29.132, booster_bp2_gain_transfer_db=30.967, dm_margin_amplify_deg=81.8, dm_crossing_amplify_mhz=25.283, cm_margin_amplify_deg=88.981, cm_crossing_amplify_mhz=17.625, booster_bn1_margin_amplify_deg=69.155, booster_bn1_crossing_amplify_mhz=26.03, booster_bn1_gain_amplify_db=25.953, booster_bn2_margin_amplify_deg=70.222, booster_bn2_crossing_amplify_mhz=23.21, booster_bn2_gain_amplify_db=25.969, booster_bp1_margin_amplify_deg=56.075 and 56 more |
| loop | ss_85C_1v08_bcs | booster_break_ohm=363.36, crossing=1.7516e+07..5.3674e+07, phase=-126.61..-86.645, dm_margin_transfer_deg=73.716, dm_crossing_transfer_mhz=53.581, cm_margin_transfer_deg=93.312, cm_crossing_transfer_mhz=19.08, booster_bn1_margin_transfer_deg=67.861, booster_bn1_crossing_transfer_mhz=31.979, booster_bn1_gain_transfer_db=25.735, booster_bn2_margin_transfer_deg=69.22, booster_bn2_crossing_transfer_mhz=28.305, booster_bn2_gain_transfer_db=25.761, booster_bp1_margin_transfer_deg=55.551, booster_bp1_crossing_transfer_mhz=34.537, booster_bp1_gain_transfer_db=28.534, booster_bp2_margin_transfer_deg=53.388, booster_bp2_crossing_transfer_mhz=34.024, booster_bp2_gain_transfer_db=28.538, dm_margin_amplify_deg=77.53, dm_crossing_amplify_mhz=32.517, cm_margin_amplify_deg=92.499, cm_crossing_amplify_mhz=17.516, booster_bn1_margin_amplify_deg=67.926, booster_bn1_crossing_amplify_mhz=31.907, booster_bn1_gain_amplify_db=25.748, booster_bn2_margin_amplify_deg=69.245, booster_bn2_crossing_amplify_mhz=28.268, booster_bn2_gain_amplify_db=25.771, booster_bp1_margin_amplify_deg=56.073 and 56 more |
| startup | ss_85C_1v08 | ifinal1=9.562e-06, ifinal2=9.562e-06, startup_ramp_us=0.050086, startup_enable_us=0.28049, startup_us=0.28049, ibias=5.9409e-05, iota=0.00033775, iota_ua=9.562, bias_ua=59.409, ota_ua=337.75, vcmi_v=0.54814, porb_release_us=0.97138, porb_en_min=1.0795, istandby=-1.9465e-08, istandby_early=-2.8209e-08, standby_na=19.465, standby_early_na=28.209 |
| startup | ff_85C_1v08 | ifinal1=9.6417e-06, ifinal2=9.6417e-06, startup_ramp_us=0.0015, startup_enable_us=0.20519, startup_us=0.20519, ibias=7.9379e-05, iota=0.0003668, iota_ua=9.6417, bias_ua=79.379, ota_ua=366.81, vcmi_v=0.44725, porb_release_us=0.4925, porb_en_min=1.0794, istandby=-1.3417e-07, istandby_early=-1.3417e-07, standby_na=134.17, standby_early_na=134.17 |
| startup | ff_0C_1v32 | ifinal1=1.1186e-05, ifinal2=1.1186e-05, startup_ramp_us=0.0015, startup_enable_us=0.16279, startup_us=0.16279, ibias=6.8717e-05, iota=0.00045186, iota_ua=11.186, bias_ua=68.717, ota_ua=451.86, vcmi_v=0.5333, porb_release_us=0.2225, porb_en_min=1.3192, istandby=-2.9575e-08, istandby_early=-3.3854e-08, standby_na=29.575, standby_early_na=33.854 |
| startup | ss_0C_1v08_bcs | ifinal1=1.1468e-05, ifinal2=1.1468e-05, startup_ramp_us=0.29878, startup_enable_us=0.2648, startup_us=0.29878, ibias=4.9395e-05, iota=0.00038461, iota_ua=11.468, bias_ua=49.395, ota_ua=384.61, vcmi_v=0.5799, porb_release_us=0.66878, porb_en_min=1.0794, istandby=-2.6631e-09, istandby_early=-3.5582e-09, standby_na=2.6631, standby_early_na=3.5582 |
| startup | ff_85C_1v32_wcs | ifinal1=7.6888e-06, ifinal2=7.6888e-06, startup_ramp_us=0.0035, startup_enable_us=0.21564, startup_us=0.21564, ibias=6.894e-05, iota=0.00032633, iota_ua=7.6888, bias_ua=68.941, ota_ua=326.33, vcmi_v=0.44281, porb_release_us=0.4425, porb_en_min=1.3193, istandby=-1.7953e-07, istandby_early=-1.7963e-07, standby_na=179.53, standby_early_na=179.63 |
| startup | ss_85C_1v08_bcs | ifinal1=1.2208e-05, ifinal2=1.2208e-05, startup_ramp_us=0.0125, startup_enable_us=0.24191, startup_us=0.24191, ibias=7.3672e-05, iota=0.00042013, iota_ua=12.208, bias_ua=73.672, ota_ua=420.13, vcmi_v=0.56369, porb_release_us=0.75988, porb_en_min=1.0794, istandby=-1.8642e-08, istandby_early=-2.73e-08, standby_na=18.642, standby_early_na=27.3 |
| phasegen | ss_85C_1v08 | i_standby=-3.2543e-08, i_header=-7.7303e-10, v_vddl=0.013333, standby_ua=0.032544, header_standby_ua=0.00077303, vddl_standby_v=0.013333, t_enl=2.5482e-07, enl_delay_ns=4.3216, vdd_level=1.08, vddl_min=0.99693, vddl_dip_mv=83.073, t_off=4.0199e-07..1.2112e-06, t_on=4.14e-07..1.2183e-06, t_strobe=4.0535e-07..1.2055e-06, t_latch=4.1327e-07..1.2135e-06, t_p1_off=4.0161e-07..1.2016e-06, t_p2_on=4.0396e-07..1.2041e-06, t_p2_off=4.108e-07..1.2109e-06, t_p1_on=4.1354e-07..1.2137e-06, t_top=4.0199e-07..1.202e-06, t_rst_on=4.1391e-07..1.2141e-06, t_rst_off=4.1668e-07..1.2169e-06, slot_ns=10.807, decide_ns=7.9, gap_ns=2.3364, gap_max_ns=2.984, p1_p2_gap_ns=2.3364, swap_gap_ns=6.9018, top_to_bottom_ns=1.944, rst_width_ns=2.757 and 11 more |
| phasegen | ff_85C_1v08 | i_standby=-1.5797e-07, i_header=-1.3611e-08, v_vddl=0.018875, standby_ua=0.15797, header_standby_ua=0.013611, vddl_standby_v=0.018875, t_enl=2.5345e-07, enl_delay_ns=2.9455, vdd_level=1.08, vddl_min=0.95745, vddl_dip_mv=122.55, t_off=4.0131e-07..1.2071e-06, t_on=4.0878e-07..1.2115e-06, t_strobe=4.0344e-07..1.2036e-06, t_latch=4.0834e-07..1.2085e-06, t_p1_off=4.0108e-07..1.2011e-06, t_p2_on=4.0255e-07..1.2027e-06, t_p2_off=4.0682e-07..1.2069e-06, t_p1_on=4.0851e-07..1.2086e-06, t_top=4.0131e-07..1.2013e-06, t_rst_on=4.0873e-07..1.2089e-06, t_rst_off=4.1043e-07..1.2105e-06, slot_ns=6.8316, decide_ns=4.89, gap_ns=1.4635, gap_max_ns=1.817, p1_p2_gap_ns=1.4635, swap_gap_ns=4.2856, top_to_bottom_ns=1.2445, rst_width_ns=1.68 and 11 more |
| phasegen | ff_0C_1v32 | i_standby=-5.4236e-08, i_header=-6.7277e-10, v_vddl=0.024693, standby_ua=0.054236, header_standby_ua=0.00067277, vddl_standby_v=0.024693, t_enl=2.5248e-07, enl_delay_ns=1.9775, vdd_level=1.32, vddl_min=1.1654, vddl_dip_mv=154.57, t_off=4.0092e-07..1.2044e-06, t_on=4.0535e-07..1.207e-06, t_strobe=4.0219e-07..1.2023e-06, t_latch=4.0506e-07..1.2051e-06, t_p1_off=4.0077e-07..1.2008e-06, t_p2_on=4.0166e-07..1.2017e-06, t_p2_off=4.0418e-07..1.2042e-06, t_p1_on=4.0517e-07..1.2052e-06, t_top=4.0092e-07..1.2009e-06, t_rst_on=4.0532e-07..1.2054e-06, t_rst_off=4.0631e-07..1.2064e-06, slot_ns=4.1872, decide_ns=2.86, gap_ns=0.887, gap_max_ns=1.073, p1_p2_gap_ns=0.887, swap_gap_ns=2.5501, top_to_bottom_ns=0.7423, rst_width_ns=0.98 and 11 more |
| phasegen | ss_0C_1v08_bcs | i_standby=-1.8817e-08, i_header=7.8222e-11, v_vddl=0.012121, standby_ua=0.018817, header_standby_ua=-7.8222e-05, vddl_standby_v=0.012121, t_enl=2.5419e-07, enl_delay_ns=3.6932, vdd_level=1.08, vddl_min=0.99911, vddl_dip_mv=80.894, t_off=4.0206e-07..1.2085e-06, t_on=4.105e-07..1.2136e-06, t_strobe=4.044e-07..1.2046e-06, t_latch=4.0978e-07..1.21e-06, t_p1_off=4.0167e-07..1.2017e-06, t_p2_on=4.0342e-07..1.2036e-06, t_p2_off=4.0814e-07..1.2083e-06, t_p1_on=4.1004e-07..1.2102e-06, t_top=4.0206e-07..1.2021e-06, t_rst_on=4.1041e-07..1.2106e-06, t_rst_off=4.1223e-07..1.2124e-06, slot_ns=8.1505, decide_ns=5.369, gap_ns=1.742, gap_max_ns=2.141, p1_p2_gap_ns=1.742, swap_gap_ns=4.93, top_to_bottom_ns=1.3293, rst_width_ns=1.806 and 11 more |
| phasegen | ff_85C_1v32_wcs | i_standby=-1.9194e-07, i_header=-1.4811e-08, v_vddl=0.020221, standby_ua=0.19194, header_standby_ua=0.014811, vddl_standby_v=0.020221, t_enl=2.5308e-07, enl_delay_ns=2.5829, vdd_level=1.32, vddl_min=1.1539, vddl_dip_mv=166.06, t_off=4.0096e-07..1.2062e-06, t_on=4.0777e-07..1.2102e-06, t_strobe=4.0287e-07..1.203e-06, t_latch=4.0746e-07..1.2075e-06, t_p1_off=4.008e-07..1.2008e-06, t_p2_on=4.0208e-07..1.2022e-06, t_p2_off=4.0601e-07..1.2061e-06, t_p1_on=4.0758e-07..1.2077e-06, t_top=4.0096e-07..1.201e-06, t_rst_on=4.0774e-07..1.2078e-06, t_rst_off=4.0935e-07..1.2094e-06, slot_ns=6.0146, decide_ns=4.576, gap_ns=1.2642, gap_max_ns=1.666, p1_p2_gap_ns=1.2642, swap_gap_ns=3.8939, top_to_bottom_ns=1.1213, rst_width_ns=1.602 and 11 more |
| phasegen | ss_85C_1v08_bcs | i_standby=-3.2457e-08, i_header=-7.4842e-10, v_vddl=0.015913, standby_ua=0.032458, header_standby_ua=0.00074842, vddl_standby_v=0.015913, t_enl=2.5439e-07, enl_delay_ns=3.8897, vdd_level=1.08, vddl_min=0.98984, vddl_dip_mv=90.162, t_off=4.0201e-07..1.2101e-06, t_on=4.125e-07..1.2163e-06, t_strobe=4.0498e-07..1.2052e-06, t_latch=4.1178e-07..1.212e-06, t_p1_off=4.0162e-07..1.2016e-06, t_p2_on=4.0374e-07..1.2039e-06, t_p2_off=4.0967e-07..1.2098e-06, t_p1_on=4.1204e-07..1.2122e-06, t_top=4.0201e-07..1.202e-06, t_rst_on=4.1241e-07..1.2126e-06, t_rst_off=4.1476e-07..1.2149e-06, slot_ns=9.6799, decide_ns=6.784, gap_ns=2.1136, gap_max_ns=2.615, p1_p2_gap_ns=2.1136, swap_gap_ns=6.0638, top_to_bottom_ns=1.7118, rst_width_ns=2.334 and 11 more |
| ota | ss_85C_1v08 | a0_db=79.047, gbw=7.8604e+07, gbw_mhz=78.604, a0_high_db=77.039, a0_low_db=77.039, a0_fs_db=77.039, ugf_dm_amplify=3.4506e+07, ph_dm_amplify=-98.776, pm_amplify_deg=81.224, ugf_cm_amplify=1.8099e+07, ph_cm_amplify=-88.925, cm_pm_amplify_deg=91.075, ugf_dm_transfer=6.3871e+07, ph_dm_transfer=-105.01, pm_transfer_deg=74.989, ugf_cm_transfer=2.0123e+07, ph_cm_transfer=-88.389, cm_pm_transfer_deg=91.611, ugf_dm_c9=3.5909e+07, ph_dm_c9=-99.732, pm_c9_deg=80.269, ugf_cm_c9=1.9073e+07, ph_cm_c9=-89.24, cm_pm_c9_deg=90.76, ugf_dm_slot=5.8706e+07, ph_dm_slot=-102.25, pm_slot_deg=77.753, ugf_cm_slot=4.9548e+07, ph_cm_slot=-108.47, cm_pm_slot_deg=71.528 and 19 more |
| ota | ff_85C_1v08 | a0_db=77.157, gbw=8.5258e+07, gbw_mhz=85.258, a0_high_db=75.391, a0_low_db=75.391, a0_fs_db=75.391, ugf_dm_amplify=3.7008e+07, ph_dm_amplify=-101.95, pm_amplify_deg=78.048, ugf_cm_amplify=1.7859e+07, ph_cm_amplify=-89.848, cm_pm_amplify_deg=90.152, ugf_dm_transfer=6.5133e+07, ph_dm_transfer=-110.2, pm_transfer_deg=69.803, ugf_cm_transfer=1.9207e+07, ph_cm_transfer=-89.175, cm_pm_transfer_deg=90.825, ugf_dm_c9=3.9222e+07, ph_dm_c9=-102.69, pm_c9_deg=77.309, ugf_cm_c9=1.9222e+07, ph_cm_c9=-90.054, cm_pm_c9_deg=89.946, ugf_dm_slot=5.6534e+07, ph_dm_slot=-105.93, pm_slot_deg=74.074, ugf_cm_slot=5.3433e+07, ph_cm_slot=-102.62, cm_pm_slot_deg=77.379 and 19 more |
| ota | ff_0C_1v32 | a0_db=83.083, gbw=1.3574e+08, gbw_mhz=135.74, a0_high_db=82.444, a0_low_db=82.444, a0_fs_db=82.444, ugf_dm_amplify=5.4222e+07, ph_dm_amplify=-97.981, pm_amplify_deg=82.019, ugf_cm_amplify=2.7942e+07, ph_cm_amplify=-90.784, cm_pm_amplify_deg=89.216, ugf_dm_transfer=1.0001e+08, ph_dm_transfer=-106.28, pm_transfer_deg=73.719, ugf_cm_transfer=2.9363e+07, ph_cm_transfer=-89.998, cm_pm_transfer_deg=90.002, ugf_dm_c9=5.7829e+07, ph_dm_c9=-98.674, pm_c9_deg=81.326, ugf_cm_c9=3.0137e+07, ph_cm_c9=-91.142, cm_pm_c9_deg=88.858, ugf_dm_slot=8.607e+07, ph_dm_slot=-102.49, pm_slot_deg=77.513, ugf_cm_slot=8.2367e+07, ph_cm_slot=-103.57, cm_pm_slot_deg=76.426 and 19 more |
| ota | ss_0C_1v08_bcs | a0_db=82.808, gbw=1.3597e+08, gbw_mhz=135.97, a0_high_db=81.359, a0_low_db=81.359, a0_fs_db=81.359, ugf_dm_amplify=5.5688e+07, ph_dm_amplify=-99.29, pm_amplify_deg=80.71, ugf_cm_amplify=2.466e+07, ph_cm_amplify=-87.742, cm_pm_amplify_deg=92.258, ugf_dm_transfer=1.0326e+08, ph_dm_transfer=-108.29, pm_transfer_deg=71.709, ugf_cm_transfer=2.717e+07, ph_cm_transfer=-87.16, cm_pm_transfer_deg=92.84, ugf_dm_c9=5.8669e+07, ph_dm_c9=-99.371, pm_c9_deg=80.629, ugf_cm_c9=2.6162e+07, ph_cm_c9=-87.626, cm_pm_c9_deg=92.374, ugf_dm_slot=9.8752e+07, ph_dm_slot=-114.95, pm_slot_deg=65.049, ugf_cm_slot=5.504e+07, ph_cm_slot=-113.73, cm_pm_slot_deg=66.27 and 19 more |
| ota | ff_85C_1v32_wcs | a0_db=78.509, gbw=7.3079e+07, gbw_mhz=73.079, a0_high_db=77.975, a0_low_db=77.975, a0_fs_db=77.975, ugf_dm_amplify=3.0827e+07, ph_dm_amplify=-97.321, pm_amplify_deg=82.679, ugf_cm_amplify=1.8878e+07, ph_cm_amplify=-91.099, cm_pm_amplify_deg=88.901, ugf_dm_transfer=5.7908e+07, ph_dm_transfer=-103.94, pm_transfer_deg=76.057, ugf_cm_transfer=2.0181e+07, ph_cm_transfer=-90.425, cm_pm_transfer_deg=89.575, ugf_dm_c9=3.2509e+07, ph_dm_c9=-97.763, pm_c9_deg=82.237, ugf_cm_c9=2.0075e+07, ph_cm_c9=-91.35, cm_pm_c9_deg=88.65, ugf_dm_slot=4.9216e+07, ph_dm_slot=-100.72, pm_slot_deg=79.281, ugf_cm_slot=5.5171e+07, ph_cm_slot=-101.33, cm_pm_slot_deg=78.674 and 19 more |
| ota | ss_85C_1v08_bcs | a0_db=78.408, gbw=9.9047e+07, gbw_mhz=99.047, a0_high_db=75.917, a0_low_db=75.917, a0_fs_db=75.916, ugf_dm_amplify=4.3503e+07, ph_dm_amplify=-101.84, pm_amplify_deg=78.163, ugf_cm_amplify=1.9514e+07, ph_cm_amplify=-88.608, cm_pm_amplify_deg=91.392, ugf_dm_transfer=7.7089e+07, ph_dm_transfer=-110.04, pm_transfer_deg=69.956, ugf_cm_transfer=2.1593e+07, ph_cm_transfer=-88.031, cm_pm_transfer_deg=91.969, ugf_dm_c9=4.5536e+07, ph_dm_c9=-102.77, pm_c9_deg=77.226, ugf_cm_c9=2.0699e+07, ph_cm_c9=-88.825, cm_pm_c9_deg=91.175, ugf_dm_slot=7.0434e+07, ph_dm_slot=-106.57, pm_slot_deg=73.43, ugf_cm_slot=5.4087e+07, ph_cm_slot=-109.22, cm_pm_slot_deg=70.776 and 19 more |
| switch_ron | ss_85C_1v08 | ron_0v30=294.65, ron_0v40=524.02, ron_0v50=997.87, ron_0v55=972.4, ron_0v60=778.42, ron_0v70=432.4, ron_0v80=302.29, ron_max=997.87 |
| switch_ron | ff_85C_1v08 | ron_0v30=194.75, ron_0v40=249.67, ron_0v50=290.35, ron_0v55=293.52, ron_0v60=281.67, ron_0v70=228.7, ron_0v80=179.81, ron_max=293.52 |
| switch_ron | ff_0C_1v32 | ron_0v30=106.43, ron_0v40=129.3, ron_0v50=152.81, ron_0v55=163.1, ron_0v60=171.42, ron_0v70=178.44, ron_0v80=167.61, ron_max=178.44 |
| switch_ron | ss_0C_1v08_bcs | ron_0v30=306.86, ron_0v40=723.79, ron_0v50=2043, ron_0v55=2045.7, ron_0v60=1209.6, ron_0v70=523.77, ron_0v80=310.75, ron_max=2045.7 |
| switch_ron | ff_85C_1v32_wcs | ron_0v30=117.05, ron_0v40=131.93, ron_0v50=144.98, ron_0v55=150.63, ron_0v60=155.57, ron_0v70=162.04, ron_0v80=159.88, ron_max=162.38 |
| switch_ron | ss_85C_1v08_bcs | ron_0v30=294.65, ron_0v40=524.02, ron_0v50=997.87, ron_0v55=972.4, ron_0v60=778.42, ron_0v70=432.4, ron_0v80=302.29, ron_max=997.87 |
| comparator_trip | ss_85C_1v08 | t_hi=2.4321e-05, t_lo=2.0214e-06, trip_hi=0.1121, trip_lo=-0.11091, trip_hi_mv=112.09, trip_lo_mv=-110.91 |
| comparator_trip | ff_85C_1v08 | t_hi=2.4321e-05, t_lo=1.9211e-06, trip_hi=0.11209, trip_lo=-0.11191, trip_hi_mv=112.09, trip_lo_mv=-111.91 |
| comparator_trip | ff_0C_1v32 | t_hi=2.4621e-05, t_lo=1.7209e-06, trip_hi=0.11509, trip_lo=-0.11391, trip_hi_mv=115.09, trip_lo_mv=-113.91 |
| comparator_trip | ss_0C_1v08_bcs | t_hi=2.4522e-05, t_lo=1.8216e-06, trip_hi=0.1141, trip_lo=-0.1129, trip_hi_mv=114.09, trip_lo_mv=-112.9 |
| comparator_trip | ff_85C_1v32_wcs | t_hi=2.4421e-05, t_lo=1.9209e-06, trip_hi=0.11309, trip_lo=-0.11191, trip_hi_mv=113.09, trip_lo_mv=-111.91 |
| comparator_trip | ss_85C_1v08_bcs | t_hi=2.4321e-05, t_lo=2.0214e-06, trip_hi=0.1121, trip_lo=-0.11091, trip_hi_mv=112.09, trip_lo_mv=-110.91 |
| ladder | ss_85C_1v08 | tap3=0.50344, tap5=0.59944, i_on=-8.7148e-06, i_standby=-2.5966e-10, i_ref_standby=-3.7915e-11, vth3=0.50344, vth5=0.59944, on_current_ua=8.7148, standby_na=0.25966, ref_standby_na=0.037915, t_en=1.0006e-06, settle_ns=200.44, kick3=0.0084658, kick5=0.01087, tap_kick_mv=10.87 |
| ladder | ff_85C_1v08 | tap3=0.5026, tap5=0.59977, i_on=-1.0589e-05, i_standby=-6.7585e-09, i_ref_standby=-6.5568e-11, vth3=0.5026, vth5=0.59977, on_current_ua=10.589, standby_na=6.7585, ref_standby_na=0.065568, t_en=1.0006e-06, settle_ns=200.44, kick3=0.014411, kick5=0.018069, tap_kick_mv=18.069 |
| ladder | ff_0C_1v32 | tap3=0.50036, tap5=0.59835, i_on=-1.0798e-05, i_standby=-3.0227e-10, i_ref_standby=3.365e-12, vth3=0.50036, vth5=0.59835, on_current_ua=10.798, standby_na=0.30227, ref_standby_na=-0.003365, t_en=1.0005e-06, settle_ns=200.54, kick3=0.013644, kick5=0.0176, tap_kick_mv=17.6 |
| ladder | ss_0C_1v08_bcs | tap3=0.50506, tap5=0.59959, i_on=-1.0429e-05, i_standby=-8.034e-12, i_ref_standby=1.7008e-13, vth3=0.50506, vth5=0.59959, on_current_ua=10.429, standby_na=0.008034, ref_standby_na=-0.00017008, t_en=1.0006e-06, settle_ns=200.44, kick3=0.0090691, kick5=0.01217, tap_kick_mv=12.17 |
| ladder | ff_85C_1v32_wcs | tap3=0.5005, tap5=0.59881, i_on=-8.9157e-06, i_standby=-7.5114e-09, i_ref_standby=-5.0472e-11, vth3=0.5005, vth5=0.59881, on_current_ua=8.9157, standby_na=7.5114, ref_standby_na=0.050472, t_en=1.0005e-06, settle_ns=200.54, kick3=0.012058, kick5=0.014921, tap_kick_mv=14.921 |
| ladder | ss_85C_1v08_bcs | tap3=0.50419, tap5=0.59934, i_on=-1.0374e-05, i_standby=-2.5964e-10, i_ref_standby=-3.7906e-11, vth3=0.50419, vth5=0.59934, on_current_ua=10.374, standby_na=0.25964, ref_standby_na=0.037906, t_en=1.0006e-06, settle_ns=200.44, kick3=0.010631, kick5=0.013673, tap_kick_mv=13.673 |

Rows judged in that run:

- row residue_error, missed on the schematic: 47.6139 mV (at most 0.6) at ss_85C_1v08; 6 values from 0.6103 to 47.614, 6 outside
- row ota_phase_margin, met on the schematic: 66.4559 deg (at least 60, at most 180) at ss_0C_1v08_bcs; 6 values from 66.456 to 77.576
- row cm_phase_margin, met on the schematic: 69.5575 deg (at least 60, at most 180) at ss_0C_1v08_bcs; 6 values from 69.558 to 79.838
- row bias_startup, met on the schematic: 0.298783 us (at most 1) at ss_0C_1v08_bcs; 6 values from 0.16279 to 0.29878
- row phasegen_slot, met on the schematic: 4.1872 ns (at least 4) at ff_0C_1v32; 6 values from 4.1872 to 10.807
- row phasegen_gap, missed on the schematic: 0.887 ns (at least 1) at ff_0C_1v32; 6 values from 0.887 to 2.3364, 1 outside
- row ota_gain_fs, met on the schematic: 75.3912 dB (at least 74) at ff_85C_1v08; 6 values from 75.391 to 82.444
- row vcmi_step, missed on the schematic: 28.6969 mV (at most 5) at ss_85C_1v08_bcs; 6 values from 20.686 to 28.697, 6 outside
- row sum_cm, missed on the schematic: 41.0704 mV (at most 30) at ss_85C_1v08; 6 values from 19.843 to 41.07, 1 outside
- row booster_phase_margin, missed on the schematic: 45.7348 deg (at least 60, at most 180) at ff_0C_1v32; 6 values from 45.735 to 55.072, 6 outside

<!-- crossings end -->

<!-- duty begin: written by measure/sweep_table.py from `make duty` -->

| Bench | Corner | Printed |
|---|---|---|
| converter | ss_0C_1v08 duty=0.3 | code_error_lsb=0.59999, gain_error_pct=0.091235, codes_read=16 |
| converter | ss_0C_1v08 duty=0.7 | code_error_lsb=0.60008, gain_error_pct=0.09121, codes_read=16 |

Rows judged in that run:

- row dc_codes_typical, met on the schematic: 0.600078 LSB (at most 2) at ss_0C_1v08 duty=0.7; 2 values from 0.59999 to 0.60008
- row dc_codes, met on the schematic: 0.600078 LSB (at most 2) at ss_0C_1v08 duty=0.7; 2 values from 0.59999 to 0.60008
- row model_agreement, not measured: 2 of 2 runs gave no value: at ss_0C_1v08 duty=0.3, no line 'agreement_lsb = number' was printed (only: code_error_lsb, gain_error_pct, codes_read); see build/signoff/ascycle.sim.converter/spec/converter/ss_0C_1v08_duty_0.3/run.log

<!-- duty end -->

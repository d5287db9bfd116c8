# Benches

Every bench is a plain ngspice deck under `benches/` that prints `name = number`, run by `signoff sim` for one
corner or by `signoff run` for every row. The whole-converter benches feed VIN through 500 ohm per side,
the references through 10 ohm with 100 nF, and CLK and EN through 50 ohm with 1 ns edges, and load the
outputs with 20 fF.

| Bench | Rows | Circuit | Stimulus and measurement |
|---|---|---|---|
| converter | dc_codes_typical, dc_codes, model_agreement | whole IP, logic by d_cosim; then the model's block runs | a command bench (`model/converter_bench.py`): one wake-up, 16 DC inputs at -0.3700 + k x 0.04933 V; `measure/converter.py` pairs the nth VALID with the nth TRACK pulse and fits a line through the end codes; then the block runs of the model at the same corner and the model on the 16 inputs as measured (doc/model.md) |
| model_mc | dnl, sndr, inl_stretch | the model's block runs with one mismatch sample | a command bench (`model/mc_bench.py`), 30 samples a corner: DNL and INL from the model's transition levels, SNDR of a -1 dBFS sine in bin 2047 of 4096 |
| overload | overload_recovery, switch_well | whole IP, logic by d_cosim | one wake-up, then 0 V, +0.45 V, 0 V, -0.45 V and 0 V, one a conversion; `measure/overload.py` pairs VALIDs with TRACK pulses and prints the worst distance of a 0 V code after an over-range input from the first 0 V code; the deck prints the highest voltage of any switch terminal above VDD, where every switch well sits, over the whole run |
| phasegen | phasegen_slot, phasegen_gap | phasegen on the header's VDDL with the logic as kit gates on it, comparators, switch gates lumped | nine edges with the modes from the bench; the slot from the edge to the release of the feedback pair, the smallest gap between a control going off and another coming on (and between P1 and P2), the VDDL dip, and standby on both pins |
| wakeup | wakeup, wakeup_stretch, vcmi_settle | whole IP, logic by d_cosim | EN edge with VIN at +0.2963 V; `measure/wakeup.py` finds the first code after which every code stays within 2 LSB of the settled one; VCMI at the first TRACK falling edge against the last |
| residue | residue_error, vcmi_step, sum_cm | MDAC core with bias, ladder, comparators and phasegen, modes from the bench, and an unloaded copy of the bias | output steps from -0.4 V to +0.4 V and back in amplify, read 45 ns after the feedback pair closes; VCMI peak to peak within each of C0 to C5; summing-node common mode against the unloaded VCMI 45 ns into each amplify phase; over both full-scale steps, from the closing of the new pair to 45 ns later, the lowest voltage of either fold node (fold_min_v), the widest excursion of any booster output (booster_swing_mv) and the closest any booster output comes to VSS or VDD (booster_rail_mv) |
| loop | ota_phase_margin, cm_phase_margin, booster_phase_margin | MDAC core held in transfer, amplify, C9, decision slot and wake hold, each with a DC servo holding the differential output at 0 V, +0.4 V and -0.4 V (at -0.4 V the amplifying pair takes D = -1, as the residue does) | Tian's method at the OTA outputs, differential and common-mode injection, and at each of the four booster outputs through the rppd in front of its cascode gate. Each margin is printed per state and output (dm_margin_amplify_p400_deg, with 0, p400 or m400), as is the output that the servo reached (output_amplify_m400_v), and a miss of more than 10 mV fails the run. The rows take the worst margin of each kind over all states and outputs |
| ota | ota_gain_fs | OTA with bias and the MDAC switch loads, states held by the bench | DC gain at 0 and at +-0.4 V differential output (the DAC plates follow the sign, as they do in the converter), GBW, margins, a full-scale step and the supply current |
| standby | standby_current | whole IP, logic as kit gates, EN low, CLK running | supply and reference currents averaged over 1 us |
| power | power | whole IP, logic as kit gates | power of every source over one conversion after wake-up (2 to 3 us) |
| startup | bias_startup | bias loaded by the OTA | supply ramp with EN high, then EN low and high; worst time to 1% of the final bias current |
| logic | logic_bench, logic_reset | RTL in Verilator and Icarus | self-checking bench against `model/correction.py`, and the reset test |
| flow | flow_routing, flow_setup, flow_hold | the logic through the stock ORFS flow for ihp-sg13g2 (`flow/`) | routing violations (detailed-route DRC errors and antenna nets), and the worst setup and hold slack in OpenSTA at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, one corner a session, with a 5% derate |

The core's own configuration, signoff/mdac_core.toml, has one bench: `core_loop`, the differential loop of the
extracted MDAC core in amplify with both comparators as load (row
ota_phase_margin of that configuration).

Block benches carry no row of their own and are run while designing: `switch_ron`, `ota_cmfb`, `comparator`,
`ladder`, `logic_standby` and `overload_core` (the over-range recovery on the MDAC core alone, about 6 minutes a
run). Five more are the model's block runs, which the converter and model_mc benches run in their own folders:
`cap_ratio` (Cs/Cf of each pair and side by charge transfer through the core's own switches), `comparator_trip`
(trip points of the HI and LO comparators by bisection, one strobe a trial), `ota_model` (gain at 0 V and at
+-0.4 V output, loop gain and its unity-gain frequency in amplify and transfer, slew rate), `ota_offset` (input
offset in unity feedback) and `noise` (.noise of the held transfer and amplify states, and of a strobed
comparator held at its balance point). Together they take about 15 s of CPU at one corner.

## Simulation settings

The whole-circuit decks (converter, wakeup, overload, power, standby) start from rest with uic and integrate
with gear. The converter, wakeup, overload, power and phasegen decks run at ngspice's default tolerance with
step windows: `benches/edges.py` writes sources, driving only their own resistors, that place a breakpoint
every 0.25 ns through 0 to 20 ns after each rising clock edge, 0 to 10 ns after each falling one, across the
enable edge (268 to 320 ns) and across the bias block's power-on reset (0.6 to 1.15 us); the phasegen deck
has its own file for its later clock. Without them ngspice stops with "timestep too small": Newton wanders off
in a long step across a logic edge, PSP (compiled through OSDI) limits no voltage between iterations, and
ngspice retries from the diverged iterate, so no smaller step recovers (doc/failures.md, "The whole-circuit
decks at looser tolerances", where the cause was traced in the PSP evaluation). With a breakpoint every 0.5 ns
three of thirteen runs still stopped; with 0.25 ns none of twenty-one did. The standby deck keeps reltol =
1e-4 and a 1 ns cap, and the residue deck its own settings. The decks with the co-simulated logic set
`xtrtol = 7`: ngspice otherwise lowers trtol to 1 for the whole circuit as soon as XSPICE devices are present.
Their step cap is 2 ns, and 1 ns in the wakeup deck, which stopped at ss_0C_1v08 with 2 ns (doc/failures.md).

The settings were compared on the converter deck at tt_27C_1v20, the 16-input deck of 18.6 us, twice. The
first comparison ran on commit 02e2f51, each run alone on one thread beside other work. The second ran on scratch
copies of the run folder of commit 3d109c9, whose circuit is that of d27f959, side by side with five to eight
other ngspice runs (`ngspice -b` with `rusage all`, then `python3 -m measure.converter`):

| Setting | ngspice CPU | Time points (accepted, rejected) | code_error_lsb |
|---|---|---|---|
| 02e2f51: reltol 1e-4, trtol lowered to 1, step cap 1 ns | 2750 s | 174,340, 71,819 | 0.867 |
| 02e2f51: reltol 1e-4, xtrtol 7, step cap 2 ns | about 1576 s | | 0.867 |
| 3d109c9: reltol 1e-4, xtrtol 7, step cap 2 ns (the decks' setting) | 2266 s | 99,311, 43,502 | 0.533 |
| 3d109c9: default tolerance with 12 ns step windows (commit dcdaf6a, not kept) | 1211 s | 73,240, 9,499 | 0.533 |
| 036e52a: reltol 1e-4 (CI run of aaaebad, same circuit) | 2190 s | | 0.733 |
| 036e52a: default tolerance with the 0.25 ns windows of 48e9fb4 (scratch) | 1607 s | | 0.733 |

In the first comparison fifteen of the 16 codes were equal, and the code of +0.22196 V read 797 before and 796
after. In the second, fifteen were equal again, and the code of +0.27129 V read 861 at reltol = 1e-4 and 860 at
the default tolerance. The figure did not move (0.533326 and 0.533251 LSB). The Newton iterations fell from
542,819 to 309,172.
In the third, on the circuit of the landed decks (the CI run of commit aaaebad against a scratch copy of its
run folder with the windows of commit 48e9fb4, eight runs on the machine), all 16 codes were equal and the
figure read 0.733352 and 0.733356 LSB; the Newton iterations of the windowed run were 421,682 (the CI run's were
not recorded). At ss_0C_1v08 and ff_85C_1v32 one code of the 16 moved by 1 LSB (doc/failures.md).

## CPU time

From the clean-clone run of `.ci/run` on commit bb2f98f (2026-12-24, empty HOME, 8 cores, `make test` with 8
jobs), which ended SIGNOFF PASS for mdac_core and SIGNOFF OPEN for ascycle. The script's own line read "CI CPU
time: 24291.442 s user, 103.075 s system, 3394.798 s wall": 407 CPU-minutes in all, in 57 minutes. The time of
each run below is its wall time, read from the file times of its run folder; every run is one ngspice thread
or one Python process, and the machine ran eight of them at once, so it stands for the run's CPU time. The
converter run at ss_0C_1v08 stopped at 15.81 us of its 18.6 us. The earlier clean-clone run of commit 5c35470,
with the former OTA and switches, took 271 CPU-minutes; the overload deck now saves every switch terminal
and costs about 20 minutes a corner against 12, and the converter, wakeup and power decks are about a
quarter slower with the new OTA.

| Bench | tt_27C_1v20 (s) | ss_0C_1v08 (s) | ff_85C_1v32 (s) | Minutes in all |
|---|---|---|---|---|
| converter (with the model's block runs) | 2735 | 2275 | 2612 | 127.0 |
| overload | 1204 | 1243 | 1177 | 60.4 |
| model_mc (30 samples a corner) | | | | 55.1 |
| wakeup | 1103 | 1076 | 1091 | 54.5 |
| phasegen | 724 | 698 | 636 | 34.3 |
| power | 1899 | | | 31.7 |
| residue | 264 | 281 | 239 | 13.1 |
| standby | 195 | 200 | 231 | 10.4 |
| loop | 190 | 196 | 167 | 9.2 |
| ota | 117 | 118 | 110 | 5.8 |
| flow | 95 | | | 1.6 |
| startup | 7 | 7 | 6 | 0.3 |
| logic | 16 | | | 0.3 |
| all runs of the converter's configuration | | | | 403.7 |

The budget of 180 CPU-minutes is missed by more than half. The plan folds the wake-up and over-range
sequences into the converter run and shortens the others, which this build does not do yet.

A bench with no `minutes` key has signoff's default of 10 minutes tripled by the configuration's patience, 30
minutes. The power deck took 21 minutes against its 30 there, under twice its run time, so its time-out is
now 60 minutes (set after that run). The model's block runs in the converter bench take about 15 s of CPU at one corner, and the
model itself well under a second.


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

The model_mc bench repeats these block runs in every sample of the CI (30 a corner, seeds 1 to 30); the
clean-clone run of commit 5c35470 read trip points from 91.9 to 126.9 mV (HI) and from -117.8 to -94.4 mV
(LO) at tt_27C_1v20, and the model's code offset, mostly the OTA's, a standard deviation of 6.5 LSB there.
The comparator_trip deck now finds each trip point by bisection with one strobe a trial, and cap_ratio
measures the drawn core through its own switches, so the table above, from the earlier decks, is not
repeated by them.

## Crossings

`make crossings` ran each block's shortest bench once at the crossings of the specification's ranges (ss and
ff at 1.08 V and 85 C, ff at 1.32 V and 0 C, and the passives crossed against the transistors: ss with bcs, ff
with wcs) on the schematic of commit d5da98e, through benches/crossings.toml. The table below is what it
printed. The cases that fail stay as listed misses:

| Row | Crossing | Figure | Limit | Where it stands |
|---|---|---|---|---|
| residue_error | ss_85C_1v08 | 40.7 mV | at most 0.6 mV | the row is pending at the three corners too (signoff/pending) |
| vcmi_step | every crossing, worst ss_85C_1v08_bcs | 15.2 to 24.8 mV | at most 5 mV | pending at the three corners too |
| sum_cm | ss_85C_1v08, ss_85C_1v08_bcs | 37.0 and 31.1 mV | at most 30 mV | met at the three corners; listed miss at these two crossings |
| phasegen_gap | ff_0C_1v32 | 0.887 ns | at least 1 ns | met at the three corners; listed miss at this crossing |
| booster_phase_margin | ff_0C_1v32 | 59.8 deg | at least 60 deg | met at the three corners; listed miss at this crossing |

<!-- crossings begin: written by measure/sweep_table.py from `make crossings` -->

| Bench | Corner | Printed |
|---|---|---|
| residue | ss_85C_1v08 | close2=1.3172e-06, close4=1.5172e-06, out2=0.43085, ref2=0.39985, out4=-0.44057, ref4=0.39984, start2=-0.39937, out2_25=0.38109, out2_90=0.33076, start4=0.39947, error_mv=40.738, error_up_mv=31, error_down_mv=40.738, step_up_from_v=-0.39937, step_down_from_v=0.39947, vhigh=0.5496..0.56201, vlow=0.53446..0.54659, closek=1.1172e-06..1.6172e-06, cmk=0.0034678..0.036991, tailk=0.18517..0.23155, vcmi_step_mv=23.793, sum_cm_error_mv=36.991, tail_min_mv=185.17, vcmi_design=0.54822 |
| residue | ff_85C_1v08 | close2=1.3109e-06, close4=1.5109e-06, out2=0.40505, ref2=0.39982, out4=-0.40535, ref4=0.3998, start2=-0.39934, out2_25=0.4412, out2_90=0.39988, start4=0.3997, error_mv=5.5509, error_up_mv=5.2263, error_down_mv=5.5509, step_up_from_v=-0.39934, step_down_from_v=0.3997, vhigh=0.4498..0.46049, vlow=0.43443..0.44552, closek=1.1109e-06..1.6109e-06, cmk=0.010224..0.027128, tailk=0.18649..0.22127, vcmi_step_mv=21.632, sum_cm_error_mv=27.128, tail_min_mv=186.49, vcmi_design=0.4473 |
| residue | ff_0C_1v32 | close2=1.3067e-06, close4=1.5067e-06, out2=0.39995, ref2=0.39982, out4=-0.39918, ref4=0.3998, start2=-0.40007, out2_25=0.40924, out2_90=0.39988, start4=0.40047, error_mv=0.6172, error_up_mv=0.136, error_down_mv=0.6172, step_up_from_v=-0.40007, step_down_from_v=0.40047, vhigh=0.53542..0.54587, vlow=0.52286..0.53034, closek=1.1067e-06..1.6067e-06, cmk=5.9912e-05..0.028178, tailk=0.21235..0.24472, vcmi_step_mv=18.562, sum_cm_error_mv=28.178, tail_min_mv=212.35, vcmi_design=0.53334 |
| residue | ss_0C_1v08_bcs | close2=1.3126e-06, close4=1.5126e-06, out2=0.39858, ref2=0.39982, out4=-0.3972, ref4=0.3998, start2=-0.40043, out2_25=0.45378, out2_90=0.39893, start4=0.39873, error_mv=2.5994, error_up_mv=1.2417, error_down_mv=2.5994, step_up_from_v=-0.40043, step_down_from_v=0.39873, vhigh=0.582..0.59292, vlow=0.565..0.57676, closek=1.1126e-06..1.6126e-06, cmk=0.0012983..0.023663, tailk=0.17009..0.20362, vcmi_step_mv=24.551, sum_cm_error_mv=23.663, tail_min_mv=170.09, vcmi_design=0.58013 |
| residue | ff_85C_1v32_wcs | close2=1.3099e-06, close4=1.5099e-06, out2=0.4054, ref2=0.39985, out4=-0.40571, ref4=0.39983, start2=-0.39966, out2_25=0.40113, out2_90=0.39972, start4=0.39984, error_mv=5.8798, error_up_mv=5.5559, error_down_mv=5.8798, step_up_from_v=-0.39966, step_down_from_v=0.39984, vhigh=0.44482..0.4537, vlow=0.43331..0.44136, closek=1.1099e-06..1.6099e-06, cmk=0.0052328..0.021983, tailk=0.20431..0.23064, vcmi_step_mv=15.218, sum_cm_error_mv=21.983, tail_min_mv=204.31, vcmi_design=0.44284 |
| residue | ss_85C_1v08_bcs | close2=1.3152e-06, close4=1.5152e-06, out2=0.40309, ref2=0.39982, out4=-0.40284, ref4=0.3998, start2=-0.39936, out2_25=0.45509, out2_90=0.33861, start4=0.39975, error_mv=3.269, error_up_mv=3.269, error_down_mv=3.0327, step_up_from_v=-0.39936, step_down_from_v=0.39975, vhigh=0.56567..0.57762, vlow=0.54936..0.56106, closek=1.1152e-06..1.6152e-06, cmk=0.0030258..0.031107, tailk=0.18894..0.23111, vcmi_step_mv=24.833, sum_cm_error_mv=31.107, tail_min_mv=188.94, vcmi_design=0.56385 |
| loop | ss_85C_1v08 | booster_break_ohm=414.71, crossing=1.6343e+07..4.5779e+07, phase=-111.98..-86.666, dm_margin_transfer_deg=82.948, dm_crossing_transfer_mhz=45.68, cm_margin_transfer_deg=93.289, cm_crossing_transfer_mhz=17.866, booster_bn1_margin_transfer_deg=69.185, booster_bn1_crossing_transfer_mhz=25.779, booster_bn1_gain_transfer_db=25.931, booster_bn2_margin_transfer_deg=70.301, booster_bn2_crossing_transfer_mhz=22.893, booster_bn2_gain_transfer_db=25.953, booster_bp1_margin_transfer_deg=69.756, booster_bp1_crossing_transfer_mhz=16.891, booster_bp1_gain_transfer_db=28.8, booster_bp2_margin_transfer_deg=68.652, booster_bp2_crossing_transfer_mhz=16.81, booster_bp2_gain_transfer_db=28.802, dm_margin_amplify_deg=82.257, dm_crossing_amplify_mhz=24.934, cm_margin_amplify_deg=92.68, cm_crossing_amplify_mhz=16.343, booster_bn1_margin_amplify_deg=69.257, booster_bn1_crossing_amplify_mhz=25.735, booster_bn1_gain_amplify_db=25.942, booster_bn2_margin_amplify_deg=70.327, booster_bn2_crossing_amplify_mhz=22.864, booster_bn2_gain_amplify_db=25.962, booster_bp1_margin_amplify_deg=69.265 and 56 more |
| loop | ff_85C_1v08 | booster_break_ohm=363.36, crossing=1.6613e+07..4.774e+07, phase=-112.96..-88.226, dm_margin_transfer_deg=78.23, dm_crossing_transfer_mhz=46.068, cm_margin_transfer_deg=91.767, cm_crossing_transfer_mhz=17.772, booster_bn1_margin_transfer_deg=68.548, booster_bn1_crossing_transfer_mhz=28.95, booster_bn1_gain_transfer_db=25.404, booster_bn2_margin_transfer_deg=69.855, booster_bn2_crossing_transfer_mhz=25.573, booster_bn2_gain_transfer_db=25.427, booster_bp1_margin_transfer_deg=68.762, booster_bp1_crossing_transfer_mhz=18.983, booster_bp1_gain_transfer_db=28.925, booster_bp2_margin_transfer_deg=67.649, booster_bp2_crossing_transfer_mhz=18.885, booster_bp2_gain_transfer_db=28.927, dm_margin_amplify_deg=78.849, dm_crossing_amplify_mhz=26.663, cm_margin_amplify_deg=91.091, cm_crossing_amplify_mhz=16.613, booster_bn1_margin_amplify_deg=68.663, booster_bn1_crossing_amplify_mhz=28.894, booster_bn1_gain_amplify_db=25.415, booster_bn2_margin_amplify_deg=69.906, booster_bn2_crossing_amplify_mhz=25.536, booster_bn2_gain_amplify_db=25.436, booster_bp1_margin_amplify_deg=68.323 and 56 more |
| loop | ff_0C_1v32 | booster_break_ohm=371.12, crossing=2.6353e+07..7.6419e+07, phase=-120.22..-89.444, dm_margin_transfer_deg=79.352, dm_crossing_transfer_mhz=72.99, cm_margin_transfer_deg=90.551, cm_crossing_transfer_mhz=27.765, booster_bn1_margin_transfer_deg=65.737, booster_bn1_crossing_transfer_mhz=39.938, booster_bn1_gain_transfer_db=26.243, booster_bn2_margin_transfer_deg=66.749, booster_bn2_crossing_transfer_mhz=35.561, booster_bn2_gain_transfer_db=26.264, booster_bp1_margin_transfer_deg=61.681, booster_bp1_crossing_transfer_mhz=33.153, booster_bp1_gain_transfer_db=32.522, booster_bp2_margin_transfer_deg=60.131, booster_bp2_crossing_transfer_mhz=33.154, booster_bp2_gain_transfer_db=32.524, dm_margin_amplify_deg=81.692, dm_crossing_amplify_mhz=41.563, cm_margin_amplify_deg=89.601, cm_crossing_amplify_mhz=26.353, booster_bn1_margin_amplify_deg=65.787, booster_bn1_crossing_amplify_mhz=39.883, booster_bn1_gain_amplify_db=26.25, booster_bn2_margin_amplify_deg=66.77, booster_bn2_crossing_amplify_mhz=35.531, booster_bn2_gain_amplify_db=26.268, booster_bp1_margin_amplify_deg=61.459 and 56 more |
| loop | ss_0C_1v08_bcs | booster_break_ohm=371.12, crossing=2.2186e+07..7.2657e+07, phase=-118.07..-84.693, dm_margin_transfer_deg=79.889, dm_crossing_transfer_mhz=72.125, cm_margin_transfer_deg=95.2, cm_crossing_transfer_mhz=24.007, booster_bn1_margin_transfer_deg=66.643, booster_bn1_crossing_transfer_mhz=36.419, booster_bn1_gain_transfer_db=26.283, booster_bn2_margin_transfer_deg=67.873, booster_bn2_crossing_transfer_mhz=32.255, booster_bn2_gain_transfer_db=26.306, booster_bp1_margin_transfer_deg=63.83, booster_bp1_crossing_transfer_mhz=27.761, booster_bp1_gain_transfer_db=30.457, booster_bp2_margin_transfer_deg=62.478, booster_bp2_crossing_transfer_mhz=27.647, booster_bp2_gain_transfer_db=30.46, dm_margin_amplify_deg=81.165, dm_crossing_amplify_mhz=39.042, cm_margin_amplify_deg=94.552, cm_crossing_amplify_mhz=22.186, booster_bn1_margin_amplify_deg=66.68, booster_bn1_crossing_amplify_mhz=36.359, booster_bn1_gain_amplify_db=26.296, booster_bn2_margin_amplify_deg=67.876, booster_bn2_crossing_amplify_mhz=32.223, booster_bn2_gain_amplify_db=26.316, booster_bp1_margin_amplify_deg=63.456 and 56 more |
| loop | ff_85C_1v32_wcs | booster_break_ohm=414.71, crossing=1.6993e+07..5.0608e+07, phase=-113.01..-89.897, dm_margin_transfer_deg=80.895, dm_crossing_transfer_mhz=43.458, cm_margin_transfer_deg=90.1, cm_crossing_transfer_mhz=18.96, booster_bn1_margin_transfer_deg=69.072, booster_bn1_crossing_transfer_mhz=25.544, booster_bn1_gain_transfer_db=25.949, booster_bn2_margin_transfer_deg=70.164, booster_bn2_crossing_transfer_mhz=22.712, booster_bn2_gain_transfer_db=25.968, booster_bp1_margin_transfer_deg=68.615, booster_bp1_crossing_transfer_mhz=17.266, booster_bp1_gain_transfer_db=30.964, booster_bp2_margin_transfer_deg=67.471, booster_bp2_crossing_transfer_mhz=17.225, booster_bp2_gain_transfer_db=30.966, dm_margin_amplify_deg=82.469, dm_crossing_amplify_mhz=23.948, cm_margin_amplify_deg=89.377, cm_crossing_amplify_mhz=17.674, booster_bn1_margin_amplify_deg=69.161, booster_bn1_crossing_amplify_mhz=25.507, booster_bn1_gain_amplify_db=25.953, booster_bn2_margin_amplify_deg=70.21, booster_bn2_crossing_amplify_mhz=22.686, booster_bn2_gain_amplify_db=25.97, booster_bp1_margin_amplify_deg=68.263 and 56 more |
| loop | ss_85C_1v08_bcs | booster_break_ohm=363.36, crossing=1.7528e+07..5.2659e+07, phase=-113.95..-86.352, dm_margin_transfer_deg=79.623, dm_crossing_transfer_mhz=52.545, cm_margin_transfer_deg=93.605, cm_crossing_transfer_mhz=19.077, booster_bn1_margin_transfer_deg=67.854, booster_bn1_crossing_transfer_mhz=31.31, booster_bn1_gain_transfer_db=25.735, booster_bn2_margin_transfer_deg=69.16, booster_bn2_crossing_transfer_mhz=27.685, booster_bn2_gain_transfer_db=25.762, booster_bp1_margin_transfer_deg=67.846, booster_bp1_crossing_transfer_mhz=21.349, booster_bp1_gain_transfer_db=28.533, booster_bp2_margin_transfer_deg=66.656, booster_bp2_crossing_transfer_mhz=21.233, booster_bp2_gain_transfer_db=28.536, dm_margin_amplify_deg=79.52, dm_crossing_amplify_mhz=30.046, cm_margin_amplify_deg=92.978, cm_crossing_amplify_mhz=17.528, booster_bn1_margin_amplify_deg=67.944, booster_bn1_crossing_amplify_mhz=31.25, booster_bn1_gain_amplify_db=25.749, booster_bn2_margin_amplify_deg=69.193, booster_bn2_crossing_amplify_mhz=27.647, booster_bn2_gain_amplify_db=25.772, booster_bp1_margin_amplify_deg=67.41 and 56 more |
| startup | ss_85C_1v08 | ifinal1=9.562e-06, ifinal2=9.562e-06, startup_ramp_us=0.051801, startup_enable_us=0.28037, startup_us=0.28037, ibias=5.9409e-05, iota=0.00033775, iota_ua=9.562, bias_ua=59.409, ota_ua=337.75, vcmi_v=0.54814, porb_release_us=0.97278, porb_en_min=1.0795, istandby=-2.0634e-08, istandby_early=-3.4045e-08, standby_na=20.634, standby_early_na=34.045 |
| startup | ff_85C_1v08 | ifinal1=9.6417e-06, ifinal2=9.6417e-06, startup_ramp_us=0.0015, startup_enable_us=0.20484, startup_us=0.20484, ibias=7.9379e-05, iota=0.0003668, iota_ua=9.6417, bias_ua=79.379, ota_ua=366.81, vcmi_v=0.44725, porb_release_us=0.4925, porb_en_min=1.0794, istandby=-1.343e-07, istandby_early=-1.6752e-07, standby_na=134.3, standby_early_na=167.52 |
| startup | ff_0C_1v32 | ifinal1=1.1186e-05, ifinal2=1.1186e-05, startup_ramp_us=0.0015, startup_enable_us=0.16131, startup_us=0.16131, ibias=6.8717e-05, iota=0.00045186, iota_ua=11.186, bias_ua=68.717, ota_ua=451.86, vcmi_v=0.5333, porb_release_us=0.2225, porb_en_min=1.3192, istandby=-3.2077e-08, istandby_early=-3.6503e-08, standby_na=32.077, standby_early_na=36.503 |
| startup | ss_0C_1v08_bcs | ifinal1=1.1468e-05, ifinal2=1.1468e-05, startup_ramp_us=0.29846, startup_enable_us=0.26264, startup_us=0.29846, ibias=4.9395e-05, iota=0.00038461, iota_ua=11.468, bias_ua=49.395, ota_ua=384.61, vcmi_v=0.5799, porb_release_us=0.66846, porb_en_min=1.0794, istandby=-2.7159e-09, istandby_early=-3.5801e-09, standby_na=2.7159, standby_early_na=3.5801 |
| startup | ff_85C_1v32_wcs | ifinal1=7.6888e-06, ifinal2=7.6888e-06, startup_ramp_us=0.0035, startup_enable_us=0.21433, startup_us=0.21433, ibias=6.894e-05, iota=0.00032633, iota_ua=7.6888, bias_ua=68.941, ota_ua=326.33, vcmi_v=0.44281, porb_release_us=0.4425, porb_en_min=1.3193, istandby=-2.0827e-07, istandby_early=-2.3232e-07, standby_na=208.27, standby_early_na=232.32 |
| startup | ss_85C_1v08_bcs | ifinal1=1.2208e-05, ifinal2=1.2208e-05, startup_ramp_us=0.0125, startup_enable_us=0.24156, startup_us=0.24156, ibias=7.3672e-05, iota=0.00042013, iota_ua=12.208, bias_ua=73.672, ota_ua=420.13, vcmi_v=0.56369, porb_release_us=0.76093, porb_en_min=1.0794, istandby=-2.0613e-08, istandby_early=-3.1619e-08, standby_na=20.613, standby_early_na=31.619 |
| phasegen | ss_85C_1v08 | i_standby=-3.2543e-08, i_header=-7.7303e-10, v_vddl=0.013333, standby_ua=0.032544, header_standby_ua=0.00077303, vddl_standby_v=0.013333, t_enl=2.5482e-07, enl_delay_ns=4.3216, vdd_level=1.08, vddl_min=0.99693, vddl_dip_mv=83.073, t_off=4.0199e-07..1.2112e-06, t_on=4.14e-07..1.2183e-06, t_strobe=4.0535e-07..1.2055e-06, t_latch=4.1327e-07..1.2135e-06, t_p1_off=4.0161e-07..1.2016e-06, t_p2_on=4.0396e-07..1.2041e-06, t_p2_off=4.108e-07..1.2109e-06, t_p1_on=4.1354e-07..1.2137e-06, t_top=4.0199e-07..1.202e-06, t_rst_on=4.1391e-07..1.2141e-06, t_rst_off=4.1668e-07..1.2169e-06, slot_ns=10.807, decide_ns=7.9, gap_ns=2.3364, gap_max_ns=2.984, p1_p2_gap_ns=2.3364, swap_gap_ns=6.9018, top_to_bottom_ns=1.944, rst_width_ns=2.757 and 11 more |
| phasegen | ff_85C_1v08 | i_standby=-1.5797e-07, i_header=-1.3611e-08, v_vddl=0.018875, standby_ua=0.15797, header_standby_ua=0.013611, vddl_standby_v=0.018875, t_enl=2.5345e-07, enl_delay_ns=2.9455, vdd_level=1.08, vddl_min=0.95745, vddl_dip_mv=122.55, t_off=4.0131e-07..1.2071e-06, t_on=4.0878e-07..1.2115e-06, t_strobe=4.0344e-07..1.2036e-06, t_latch=4.0834e-07..1.2085e-06, t_p1_off=4.0108e-07..1.2011e-06, t_p2_on=4.0255e-07..1.2027e-06, t_p2_off=4.0682e-07..1.2069e-06, t_p1_on=4.0851e-07..1.2086e-06, t_top=4.0131e-07..1.2013e-06, t_rst_on=4.0873e-07..1.2089e-06, t_rst_off=4.1043e-07..1.2105e-06, slot_ns=6.8316, decide_ns=4.89, gap_ns=1.4635, gap_max_ns=1.817, p1_p2_gap_ns=1.4635, swap_gap_ns=4.2856, top_to_bottom_ns=1.2445, rst_width_ns=1.68 and 11 more |
| phasegen | ff_0C_1v32 | i_standby=-5.4236e-08, i_header=-6.7277e-10, v_vddl=0.024693, standby_ua=0.054236, header_standby_ua=0.00067277, vddl_standby_v=0.024693, t_enl=2.5248e-07, enl_delay_ns=1.9775, vdd_level=1.32, vddl_min=1.1654, vddl_dip_mv=154.57, t_off=4.0092e-07..1.2044e-06, t_on=4.0535e-07..1.207e-06, t_strobe=4.0219e-07..1.2023e-06, t_latch=4.0506e-07..1.2051e-06, t_p1_off=4.0077e-07..1.2008e-06, t_p2_on=4.0166e-07..1.2017e-06, t_p2_off=4.0418e-07..1.2042e-06, t_p1_on=4.0517e-07..1.2052e-06, t_top=4.0092e-07..1.2009e-06, t_rst_on=4.0532e-07..1.2054e-06, t_rst_off=4.0631e-07..1.2064e-06, slot_ns=4.1872, decide_ns=2.86, gap_ns=0.887, gap_max_ns=1.073, p1_p2_gap_ns=0.887, swap_gap_ns=2.5501, top_to_bottom_ns=0.7423, rst_width_ns=0.98 and 11 more |
| phasegen | ss_0C_1v08_bcs | i_standby=-1.8817e-08, i_header=7.8222e-11, v_vddl=0.012121, standby_ua=0.018817, header_standby_ua=-7.8222e-05, vddl_standby_v=0.012121, t_enl=2.5419e-07, enl_delay_ns=3.6932, vdd_level=1.08, vddl_min=0.99911, vddl_dip_mv=80.894, t_off=4.0206e-07..1.2085e-06, t_on=4.105e-07..1.2136e-06, t_strobe=4.044e-07..1.2046e-06, t_latch=4.0978e-07..1.21e-06, t_p1_off=4.0167e-07..1.2017e-06, t_p2_on=4.0342e-07..1.2036e-06, t_p2_off=4.0814e-07..1.2083e-06, t_p1_on=4.1004e-07..1.2102e-06, t_top=4.0206e-07..1.2021e-06, t_rst_on=4.1041e-07..1.2106e-06, t_rst_off=4.1223e-07..1.2124e-06, slot_ns=8.1505, decide_ns=5.369, gap_ns=1.742, gap_max_ns=2.141, p1_p2_gap_ns=1.742, swap_gap_ns=4.93, top_to_bottom_ns=1.3293, rst_width_ns=1.806 and 11 more |
| phasegen | ff_85C_1v32_wcs | i_standby=-1.9194e-07, i_header=-1.4811e-08, v_vddl=0.020221, standby_ua=0.19194, header_standby_ua=0.014811, vddl_standby_v=0.020221, t_enl=2.5308e-07, enl_delay_ns=2.5829, vdd_level=1.32, vddl_min=1.1539, vddl_dip_mv=166.06, t_off=4.0096e-07..1.2062e-06, t_on=4.0777e-07..1.2102e-06, t_strobe=4.0287e-07..1.203e-06, t_latch=4.0746e-07..1.2075e-06, t_p1_off=4.008e-07..1.2008e-06, t_p2_on=4.0208e-07..1.2022e-06, t_p2_off=4.0601e-07..1.2061e-06, t_p1_on=4.0758e-07..1.2077e-06, t_top=4.0096e-07..1.201e-06, t_rst_on=4.0774e-07..1.2078e-06, t_rst_off=4.0935e-07..1.2094e-06, slot_ns=6.0146, decide_ns=4.576, gap_ns=1.2642, gap_max_ns=1.666, p1_p2_gap_ns=1.2642, swap_gap_ns=3.8939, top_to_bottom_ns=1.1213, rst_width_ns=1.602 and 11 more |
| phasegen | ss_85C_1v08_bcs | i_standby=-3.2457e-08, i_header=-7.4842e-10, v_vddl=0.015913, standby_ua=0.032458, header_standby_ua=0.00074842, vddl_standby_v=0.015913, t_enl=2.5439e-07, enl_delay_ns=3.8897, vdd_level=1.08, vddl_min=0.98984, vddl_dip_mv=90.162, t_off=4.0201e-07..1.2101e-06, t_on=4.125e-07..1.2163e-06, t_strobe=4.0498e-07..1.2052e-06, t_latch=4.1178e-07..1.212e-06, t_p1_off=4.0162e-07..1.2016e-06, t_p2_on=4.0374e-07..1.2039e-06, t_p2_off=4.0967e-07..1.2098e-06, t_p1_on=4.1204e-07..1.2122e-06, t_top=4.0201e-07..1.202e-06, t_rst_on=4.1241e-07..1.2126e-06, t_rst_off=4.1476e-07..1.2149e-06, slot_ns=9.6799, decide_ns=6.784, gap_ns=2.1136, gap_max_ns=2.615, p1_p2_gap_ns=2.1136, swap_gap_ns=6.0638, top_to_bottom_ns=1.7118, rst_width_ns=2.334 and 11 more |
| ota | ss_85C_1v08 | a0_db=79.047, gbw=7.6605e+07, gbw_mhz=76.605, a0_high_db=77.039, a0_low_db=77.039, a0_fs_db=77.039, ugf_dm_amplify=3.1883e+07, ph_dm_amplify=-98.007, pm_amplify_deg=81.993, ugf_cm_amplify=1.816e+07, ph_cm_amplify=-88.264, cm_pm_amplify_deg=91.736, ugf_dm_transfer=6.0085e+07, ph_dm_transfer=-98.969, pm_transfer_deg=81.031, ugf_cm_transfer=2.0177e+07, ph_cm_transfer=-87.779, cm_pm_transfer_deg=92.221, ugf_dm_c9=3.3221e+07, ph_dm_c9=-98.645, pm_c9_deg=81.355, ugf_cm_c9=1.9155e+07, ph_cm_c9=-88.532, cm_pm_c9_deg=91.469, ugf_dm_slot=5.5046e+07, ph_dm_slot=-96.71, pm_slot_deg=83.29, ugf_cm_slot=5.1109e+07, ph_cm_slot=-108.67, cm_pm_slot_deg=71.328 and 19 more |
| ota | ff_85C_1v08 | a0_db=77.157, gbw=8.3565e+07, gbw_mhz=83.565, a0_high_db=75.391, a0_low_db=75.391, a0_fs_db=75.391, ugf_dm_amplify=3.4318e+07, ph_dm_amplify=-101.05, pm_amplify_deg=78.954, ugf_cm_amplify=1.793e+07, ph_cm_amplify=-89.049, cm_pm_amplify_deg=90.951, ugf_dm_transfer=6.0953e+07, ph_dm_transfer=-103.98, pm_transfer_deg=76.019, ugf_cm_transfer=1.9258e+07, ph_cm_transfer=-88.477, cm_pm_transfer_deg=91.523, ugf_dm_c9=3.6336e+07, ph_dm_c9=-101.35, pm_c9_deg=78.655, ugf_cm_c9=1.9327e+07, ph_cm_c9=-89.165, cm_pm_c9_deg=90.835, ugf_dm_slot=5.2968e+07, ph_dm_slot=-101.28, pm_slot_deg=78.722, ugf_cm_slot=5.567e+07, ph_cm_slot=-102.99, cm_pm_slot_deg=77.009 and 19 more |
| ota | ff_0C_1v32 | a0_db=83.083, gbw=1.3103e+08, gbw_mhz=131.03, a0_high_db=82.444, a0_low_db=82.444, a0_fs_db=82.444, ugf_dm_amplify=5.1855e+07, ph_dm_amplify=-98.231, pm_amplify_deg=81.769, ugf_cm_amplify=2.7933e+07, ph_cm_amplify=-90.377, cm_pm_amplify_deg=89.623, ugf_dm_transfer=9.3747e+07, ph_dm_transfer=-102.41, pm_transfer_deg=77.591, ugf_cm_transfer=2.9353e+07, ph_cm_transfer=-89.59, cm_pm_transfer_deg=90.41, ugf_dm_c9=5.5129e+07, ph_dm_c9=-98.682, pm_c9_deg=81.318, ugf_cm_c9=3.014e+07, ph_cm_c9=-90.672, cm_pm_c9_deg=89.328, ugf_dm_slot=8.109e+07, ph_dm_slot=-100.03, pm_slot_deg=79.969, ugf_cm_slot=8.4671e+07, ph_cm_slot=-103.02, cm_pm_slot_deg=76.983 and 19 more |
| ota | ss_0C_1v08_bcs | a0_db=82.808, gbw=1.3677e+08, gbw_mhz=136.77, a0_high_db=81.359, a0_low_db=81.359, a0_fs_db=81.359, ugf_dm_amplify=5.1344e+07, ph_dm_amplify=-98.442, pm_amplify_deg=81.558, ugf_cm_amplify=2.465e+07, ph_cm_amplify=-87.151, cm_pm_amplify_deg=92.849, ugf_dm_transfer=9.6411e+07, ph_dm_transfer=-100.32, pm_transfer_deg=79.683, ugf_cm_transfer=2.7143e+07, ph_cm_transfer=-86.593, cm_pm_transfer_deg=93.407, ugf_dm_c9=5.3911e+07, ph_dm_c9=-98.113, pm_c9_deg=81.887, ugf_cm_c9=2.6166e+07, ph_cm_c9=-86.965, cm_pm_c9_deg=93.035, ugf_dm_slot=9.3752e+07, ph_dm_slot=-107.31, pm_slot_deg=72.693, ugf_cm_slot=5.6151e+07, ph_cm_slot=-112.57, cm_pm_slot_deg=67.433 and 19 more |
| ota | ff_85C_1v32_wcs | a0_db=78.509, gbw=7.0554e+07, gbw_mhz=70.554, a0_high_db=77.975, a0_low_db=77.975, a0_fs_db=77.975, ugf_dm_amplify=2.9326e+07, ph_dm_amplify=-97.339, pm_amplify_deg=82.661, ugf_cm_amplify=1.895e+07, ph_cm_amplify=-90.553, cm_pm_amplify_deg=89.447, ugf_dm_transfer=5.4771e+07, ph_dm_transfer=-100.25, pm_transfer_deg=79.752, ugf_cm_transfer=2.026e+07, ph_cm_transfer=-89.913, cm_pm_transfer_deg=90.087, ugf_dm_c9=3.0864e+07, ph_dm_c9=-97.561, pm_c9_deg=82.439, ugf_cm_c9=2.0177e+07, ph_cm_c9=-90.758, cm_pm_c9_deg=89.243, ugf_dm_slot=4.6708e+07, ph_dm_slot=-98.213, pm_slot_deg=81.787, ugf_cm_slot=5.6845e+07, ph_cm_slot=-101.54, cm_pm_slot_deg=78.46 and 19 more |
| ota | ss_85C_1v08_bcs | a0_db=78.408, gbw=9.7559e+07, gbw_mhz=97.559, a0_high_db=75.917, a0_low_db=75.917, a0_fs_db=75.916, ugf_dm_amplify=3.989e+07, ph_dm_amplify=-100.66, pm_amplify_deg=79.343, ugf_cm_amplify=1.9539e+07, ph_cm_amplify=-87.882, cm_pm_amplify_deg=92.118, ugf_dm_transfer=7.1882e+07, ph_dm_transfer=-102.71, pm_transfer_deg=77.292, ugf_cm_transfer=2.1595e+07, ph_cm_transfer=-87.385, cm_pm_transfer_deg=92.615, ugf_dm_c9=4.1789e+07, ph_dm_c9=-101.17, pm_c9_deg=78.828, ugf_cm_c9=2.075e+07, ph_cm_c9=-88.025, cm_pm_c9_deg=91.975, ugf_dm_slot=6.5653e+07, ph_dm_slot=-100.03, pm_slot_deg=79.969, ugf_cm_slot=5.5941e+07, ph_cm_slot=-109.2, cm_pm_slot_deg=70.801 and 19 more |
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

- row residue_error, missed on the schematic: 40.7378 mV (at most 0.6) at ss_85C_1v08; 6 values from 0.6172 to 40.738, 6 outside
- row ota_phase_margin, met on the schematic: 72.583 deg (at least 60, at most 180) at ss_0C_1v08_bcs; 6 values from 72.583 to 81.841
- row cm_phase_margin, met on the schematic: 70.226 deg (at least 60, at most 180) at ss_0C_1v08_bcs; 6 values from 70.226 to 79.412
- row bias_startup, met on the schematic: 0.298465 us (at most 1) at ss_0C_1v08_bcs; 6 values from 0.16131 to 0.29846
- row phasegen_slot, met on the schematic: 4.1872 ns (at least 4) at ff_0C_1v32; 6 values from 4.1872 to 10.807
- row phasegen_gap, missed on the schematic: 0.887 ns (at least 1) at ff_0C_1v32; 6 values from 0.887 to 2.3364, 1 outside
- row ota_gain_fs, met on the schematic: 75.3912 dB (at least 74) at ff_85C_1v08; 6 values from 75.391 to 82.444
- row vcmi_step, missed on the schematic: 24.8331 mV (at most 5) at ss_85C_1v08_bcs; 6 values from 15.218 to 24.833, 6 outside
- row sum_cm, missed on the schematic: 36.9912 mV (at most 30) at ss_85C_1v08; 6 values from 21.983 to 36.991, 2 outside
- row booster_phase_margin, missed on the schematic: 59.776 deg (at least 60, at most 180) at ff_0C_1v32; 6 values from 59.776 to 68.015, 1 outside

<!-- crossings end -->

## Duty

`make duty` ran the converter bench once at ss_0C_1v08 with CLK at 30% and at 70% duty (R6), on the schematic
of commit 297ed50 (before the larger PMOS booster capacitors of commit c0b8959).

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

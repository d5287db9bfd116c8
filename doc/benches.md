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
| power | power | whole IP, logic as kit gates | power of every source over two conversions after wake-up |
| startup | bias_startup | bias loaded by the OTA | supply ramp with EN high, then EN low and high; worst time to 1% of the final bias current |
| logic | logic_bench, logic_reset | RTL in Verilator and Icarus | self-checking bench against `model/correction.py`, and the reset test |

Block benches (`switch_ron`, `ota_cmfb`, `comparator`, `ladder`, `logic_standby`, `overload_core`) are
run while designing and carry no row. `overload_core` is the over-range recovery on the MDAC core alone, about
6 minutes a run against 25 for `overload`.

## CPU time

Wall time of each run in the clean-clone run of `.ci/run` on commit 896e07a, with eight runs at a time
on 8 cores (one thread each), in seconds. The whole `.ci/run` took 3796 s, over the 30-minute aim,
because a whole-converter run takes about an hour against the 6 minutes that the plan aimed at.

| Bench | tt_27C_1v20 | ss_0C_1v08 | ff_85C_1v32 |
|---|---|---|---|
| converter (22 us then; 23.2 us now) | 3724 | 3780 | 3652 |
| wakeup (9 us) | 1415 | 1472 | 1368 |
| residue | 111 | 114 | 118 |
| loop | 12 | 14 | 13 |
| standby | 132 | 133 | 141 |
| power | stopped at 0.8 us in that run; 1599 s alone with the trapezoidal deck | | |
| startup | 4 | 6 | 5 |
| logic (no corners) | 10 | | |

## Crossings run so far

The corners are not closed yet. These block benches were run once at the headroom crossing ss, 1.08 V,
85 C (`signoff sim ... --corner ss_0C_1v08 --at temp=85`) while the blocks were designed; the other
crossings (fast and hot at low supply, passives against transistors) are still to run.

| Bench | Figure at ss, 1.08 V, 85 C | Note |
|---|---|---|
| ota | a0_db 72.5, a0_swing_db 65.6, settle_error_mv 0.296, slew_ns 10.2, dm and cm margins 79.8 and 70.9 deg | gain under the 74 dB target, slewing over 8 ns |
| comparator | resolve_ns 0.973, threshold_mv 105.61 | |
| ladder | vth3 0.5034 V, vth5 0.5994 V | |
| phasegen | slot_ns 9.288, gap_ns 2.346 (largest 2.48) | gap over the 2 ns target |
| startup | startup_us 0.174, iota_ua 9.56 | also at ff, 1.08 V, 85 C: 0.185 us |

<!-- crossings begin -->
<!-- crossings end -->

<!-- duty begin -->
<!-- duty end -->

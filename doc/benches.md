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

<!-- crossings begin -->
<!-- crossings end -->

<!-- duty begin -->
<!-- duty end -->

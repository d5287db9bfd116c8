# ascycle

ascycle is a power-pulsed 10-bit, 1 MS/s cyclic ADC for the very-front-end chip of a silicon-tungsten
calorimeter, on IHP SG13G2 sg13_lv devices, 1.08 to 1.32 V, 0 to 85 C. One 1.5-bit flip-around stage with
two alternating capacitor pairs is reused for ten cycles of a 10 MHz clock, and every bias is gated off
while EN is low. Full scale is 0.8 V peak-to-peak differential (1 LSB = 0.78 mV), and a valid code follows
within a few microseconds of enable.

```
 VINP/VINN -> input switches -> pair A <-+           +-> comparator HI (+vref/4) -+
                                pair B <-+--- OTA ---+                            +-> DAC select -> pair in feedback
 VREFP/VREFN -> DAC switches ------------+  (SC CMFB) +-> comparator LO (-vref/4) -+        |
 VREFP/VREFN -> gated rppd ladder -> thresholds                 decisions -> sequencer + correction -> CODE, VALID, TRACK
 EN -> bias (beta multiplier, start-up, power-down, VCMI, power-on reset) -> OTA
 EN -> header (switched logic supply VDDL) -> logic
 CLK -> clock gate, phases and switch drivers (phasegen) <- sequencer modes
```

## Results

Figures from the clean-clone run of `.ci/run` on commit bb2f98f (2026-12-24, empty HOME, 57 minutes on 8
cores, 407 CPU-minutes), which ended SIGNOFF PASS for the MDAC core's configuration and SIGNOFF OPEN for the
converter: every row that failed there is listed in `signoff/pending` with its reason. The converter rows,
wakeup, residue, loop, standby, power, overload and the model's block runs simulate the MDAC core (OTA,
capacitor array and switches) from its extraction and the rest from the schematics; ota, phasegen and startup
run on the schematics; dnl, sndr and inl_stretch come from the behavioural model (doc/model.md), 30 mismatch
samples a corner. The worst value of each corner is given.

| Row | Limit | tt_27C_1v20 | ss_0C_1v08 | ff_85C_1v32 | Status |
|---|---|---|---|---|---|
| dc_codes_typical | at most 2 LSB | 0.6 |  |  | met |
| dc_codes | at most 2 LSB |  |  |  | no value |
| wakeup | at most 5 us | 2.731 | 3.031 | 2.631 | met |
| residue_error | at most 0.6 mV | 1.364 | 0.7608 | 1.378 | missed at tt_27C_1v20, ss_0C_1v08, ff_85C_1v32 |
| ota_phase_margin | at least 60 deg | 84.86 | 77.76 | 84.05 | met |
| standby_current | at most 1 uA | 0.09651 | 0.144 | 0.5209 | met |
| power | at most 1.2 mW | 0.6901 |  |  | met |
| dnl | at most 0.95 LSB | 0.351 | 0.4213 | 0.3505 | met |
| sndr | at least 56 dB | 57.19 | 57.17 | 56.15 | met |
| wakeup_stretch | at most 1.5 us | 2.731 | 3.031 | 2.631 | missed at tt_27C_1v20, ss_0C_1v08, ff_85C_1v32 (stretch) |
| inl_stretch | at most 1 LSB | 0.3138 | 0.3737 | 0.3073 | met (stretch) |
| cm_phase_margin | at least 60 deg | 77.3 | 75.25 | 83.34 | met |
| bias_startup | at most 1 us | 0.1893 | 0.2998 | 0.1463 | met |
| model_agreement | at most 1 LSB |  |  |  | no value |
| logic_bench | at most 0 | 0 |  |  | met |
| logic_reset | at most 0 | 0 |  |  | met |
| flow_routing | at most 0 | 0 |  |  | met |
| flow_setup | at least 0 ns | 3.517 |  |  | met |
| flow_hold | at least 0 ns | 0.1241 |  |  | met |
| overload_recovery | at most 2 LSB | 4 | 2 | 13 | missed at tt_27C_1v20, ff_85C_1v32 |
| switch_well | at most 0.2 V | 0.3663 | 0.3366 | 0.4265 | missed at tt_27C_1v20, ss_0C_1v08, ff_85C_1v32 |
| phasegen_slot | at least 4 ns | 6.279 | 9.07 | 5.357 | met |
| phasegen_gap | at least 1 ns | 1.367 | 1.932 | 1.133 | met |
| ota_gain_fs | at least 74 dB | 79.59 | 79.98 | 76.08 | met |
| vcmi_step | at most 5 mV | 14.94 | 19.13 | 11.64 | missed at tt_27C_1v20, ss_0C_1v08, ff_85C_1v32 |
| sum_cm | at most 30 mV | 13.7 | 11.44 | 14.38 | met |
| vcmi_settle | at most 1 mV | 0.0023 | 0.0727 | 0.0274 | met |
| booster_phase_margin | at least 60 deg | 62.78 | 63.42 | 64.76 | met |

The MDAC core's own configuration passed DRC and LVS; its area is 132,303 um2 (doc/layout.md), and its core_loop
bench read the margins given there. The planted faults were caught in that run: the bias start-up injector
left open (bias_startup), a dropped weight of D9 in the correction adder (logic bench), a Cs unit of pair A
drawn to the Cf bus (`make model-check`) and, in the core's configuration, one capacitor unit's top plate left
unconnected (LVS). The converter deck stops at ss_0C_1v08 with "Timestep too small" (doc/failures.md), so
dc_codes and model_agreement have no figure there (the table leaves the row blank); at tt_27C_1v20 and
ff_85C_1v32 the code error read 0.600 and 0.800 LSB and the model agreed within 1 LSB at both. The CI's CPU time is over its budget of 180 CPU-minutes
(doc/benches.md). Crossings of the specification's ranges were not rerun on this design; the listed misses in
doc/benches.md are from the earlier design.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | analog and logic supply |
| VINP, VINN | input | VCM +/- 0.2 V | differential input, full scale +/-0.4 V |
| VREFP, VREFN | input | VCM +/- 0.2 V | reference, VREFP - VREFN = 0.4 V |
| VCM | input | 0.55 V | output common mode and DAC zero |
| CLK | input | 10 MHz | conversion clock, rising edge used, 30 to 70% duty |
| EN | input | logic | power enable, asynchronous |
| CODE[9:0] | output | logic | offset-binary code |
| VALID | output | logic | one cycle high with each new code |
| TRACK | output | logic | high while the input is tracked: the last wake cycle and C9 |

The nth VALID after EN carries the code of the input sampled at the end of the nth TRACK pulse (after a
corrupted sequencer state, one VALID carries no sample, see the logic's README). A conversion takes ten
cycles, and CODE with VALID appears in the second cycle of the next conversion.

## Blocks

| Block | View | Contents |
|---|---|---|
| switches | xschem/switches.sch | transmission-gate unit, PMOS well on VDD, or on VCMI for the top-plate, summing and reset switches |
| mdac | xschem/mdac.sch | two flip-around pairs of 0.5 pF + 0.5 pF per side (125 fF cap_cmim units) and the 1 pF dummy load |
| ota | xschem/ota.sch | gain-boosted folded cascode with switched-capacitor CMFB |
| comparator | xschem/comparator.sch | StrongARM with a signal pair and a threshold pair |
| ladder | xschem/ladder.sch | gated rppd ladder with decoupled taps at 3/8 and 5/8 |
| bias | xschem/bias.sch | beta multiplier with start-up and power-down, VCMI from a source follower on a replica, power-on reset |
| phasegen | xschem/phasegen.sch | clock gate, phases, decision slot, DAC select, switch drivers (kit cells) |
| header | xschem/header.sch | switched logic supply and its enable |
| mdac_core | spice/mdac_core.spice, layout/mdac_core.tcl | OTA, capacitor array and switches, drawn in Magic (doc/layout.md) |
| ascycle | spice/ascycle.spice | the top |
| logic | rtl/*.sv, flow/ | sequencer and correction adder; views spice/logic_cosim.spice and build/logic_gates.spice; placed and routed by the stock OpenROAD flow (`make flow`) |
| model | model/ | behavioural model of the stage, its block runs and the converter and model_mc benches (doc/model.md) |

## Tools

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45, xschem, Magic, Verilator, Icarus Verilog,
Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, Python 3 with NumPy, pytest and Matplotlib,
and the sign-off command `signoff`, which brings KLayout and Netgen for DRC and LVS. The schematic pictures
also need `rsvg-convert` (Debian's librsvg2-bin). `signoff run` prints a
verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

## Running

Set-up and main run, from a clean clone:

    bash .ci/run

which installs the Python packages, builds everything from source (`make`) and runs the test command:

    make test

`make` netlists the schematics, builds the logic's co-simulation library and gate netlist, draws the MDAC
core (`make layout`) and extracts it with its fingers merged (`make extracted`). `make test` runs the unit
tests of the measurements (`python3 -m pytest -q tests`) and then both sign-offs whole:
`signoff run signoff/mdac_core.toml` (DRC, LVS, extraction and the core's phase margin) and
`signoff run signoff/ascycle.toml` (every row of the converter, on the extracted core). One bench at one
corner, while designing:

    signoff sim signoff/ascycle.toml converter --corner tt_27C_1v20

Sweeps that are too long for CI are make targets whose output, failures too, is written into doc/benches.md:
`make crossings` (each block's shortest bench at the crossings of the specification's ranges) and `make duty`
(the converter at ss_0C_1v08 with CLK at 30% and 70% duty). `make flow` runs the logic through the OpenROAD
flow into build/flow, and `make model-check` runs the model's block runs and the model at tt_27C_1v20 on the
schematics, outside signoff. The committed pictures are redrawn by `make layout-png`
(doc/mdac_core_layout.png), `make schematic-png` (the OTA and comparator schematics) and `make plots RUN=folder`
(the datasheet's curves, from the run folders of a whole sign-off run).

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | the IP for its user: ports, timing, performance at every corner, power, area |
| doc/model.md | the behavioural model, its equations and where each parameter comes from |
| doc/design_review.rst | the reviews of the plan and of the first build: each failing case, its fix and the test that covers it; the noise budget |
| doc/failures.md | design failures met, with cause and fix |
| doc/benches.md | the benches, simulation settings, mismatch runs, CPU times, crossings and duty runs |
| doc/layout.md | the drawn MDAC core, its extraction and its wells |
| rtl/README.md | the logic |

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

Figures from the schematic with estimated wire loads, taken from the clean-clone run of `.ci/run` on
commit 896e07a (2026-12-23, 63 minutes on 8 cores), except where a row names another run. That run ended
SIGNOFF FAIL: its converter deck sampled each input late and the power deck stopped early, both mended
since (doc/failures.md), so the converter figures below were worked from that run's records.

| Row | Limit | tt_27C_1v20 | ss_0C_1v08 | ff_85C_1v32 | Status |
|---|---|---|---|---|---|
| dc_codes_typical, dc_codes: code error after endpoint fit | at most 2 LSB | 0.88 | 1.5 (15 codes, each paired with the input its TRACK pulse sampled) | 0.80 | met at tt and ff in that record; to confirm in the next run |
| overload_recovery: 0 V code after +0.45 V | at most 2 LSB | 13.5 | about 66 | 0.2 | missed, open |
| wakeup | at most 5 us | 2.73 | 3.03 | 2.63 | met |
| wakeup_stretch | at most 1.5 us | 2.73 | 3.03 | 2.63 | missed (stretch; wake count of 10) |
| residue_error | at most 0.6 mV | 0.87 | 2.67 | 0.44 | missed, open |
| ota_phase_margin | at least 60 deg | 81.0 | 67.3 | 77.5 | met |
| cm_phase_margin | at least 60 deg | 74.9 | 68.1 | 77.4 | met |
| standby_current | at most 1 uA | 0.11 | 0.16 | 0.43 | met |
| power (typical only) | at most 1.2 mW | 0.64 (`signoff sim ... power --corner tt_27C_1v20`, trapezoidal deck) | | | met |
| bias_startup | at most 1 us | 0.11 | 0.17 | 0.17 | met |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | | met |
| model_agreement, dnl, sndr, inl_stretch | | | | | model not built |
| flow_routing, flow_setup, flow_hold | | | | | flow not built |

The planted fault (the bias start-up injector left open) was caught by the bias_startup row in that run.

The MDAC core is not drawn yet, and the model rows are not built yet. Every row that is not met, and every part still to build, is listed with its
reason in `signoff/pending`.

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

The nth VALID after EN carries the code of the input sampled at the end of the nth TRACK pulse. A
conversion takes ten cycles, and CODE with VALID appears in the second cycle of the next conversion.

## Blocks

| Block | View | Contents |
|---|---|---|
| switches | xschem/switches.sch | transmission-gate unit, PMOS well tied to its driven terminal |
| mdac | xschem/mdac.sch | two flip-around pairs of 0.5 pF + 0.5 pF per side (125 fF cap_cmim units) and the 1 pF dummy load |
| ota | xschem/ota.sch | gain-boosted folded cascode with switched-capacitor CMFB |
| comparator | xschem/comparator.sch | StrongARM with a signal pair and a threshold pair |
| ladder | xschem/ladder.sch | gated rppd ladder with decoupled taps at 3/8 and 5/8 |
| bias | xschem/bias.sch | beta multiplier with start-up and power-down, VCMI from a source follower on a replica, power-on reset |
| phasegen | xschem/phasegen.sch | clock gate, phases, decision slot, DAC select, switch drivers (kit cells) |
| header | xschem/header.sch | switched logic supply and its enable |
| mdac_core | spice/mdac_core.spice, layout/mdac_core.tcl | OTA, capacitor array and switches, drawn in Magic (doc/layout.md) |
| ascycle | spice/ascycle.spice | the top |
| logic | rtl/*.sv | sequencer and correction adder; views spice/logic_cosim.spice and build/logic_gates.spice |

## Tools

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45, xschem, Magic, Verilator, Icarus Verilog,
Yosys and Python 3 with NumPy and pytest, and the sign-off command `signoff`, which brings KLayout and Netgen
for DRC and LVS. `signoff run` prints a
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
(the converter at ss_0C_1v08 with CLK at 30% and 70% duty). `make layout-png` redraws doc/mdac_core_layout.png.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | the reviews of the plan and of the first build: each failing case, its fix and the test that covers it; the noise budget |
| doc/failures.md | design failures met, with cause and fix |
| doc/benches.md | the benches, simulation settings, mismatch runs, CPU times, crossings and duty runs |
| doc/layout.md | the drawn MDAC core, its extraction and its wells |
| rtl/README.md | the logic |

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

Figures from the clean-clone run of `.ci/run` on commit 5c35470 (2026-12-24, empty HOME, 39 minutes on 8
cores, 271 CPU-minutes), which ended SIGNOFF PASS for the MDAC core's configuration and SIGNOFF OPEN for the
converter: every row that failed there is listed in `signoff/pending`. Rows marked "extracted" ran with the
MDAC core (OTA, capacitor array and switches) on its extraction from the drawn layout and the rest of the
circuit on the schematics; "schematic" rows ran on the schematics alone; "model" rows come from the
behavioural model (doc/model.md), whose block runs at each corner use the extracted core where their decks
hold it, with 30 mismatch samples a corner for dnl, sndr and inl_stretch. The worst value of each corner is
given.

| Row | Limit | tt_27C_1v20 | ss_0C_1v08 | ff_85C_1v32 | Source | Status |
|---|---|---|---|---|---|---|
| dc_codes_typical, dc_codes: code error after endpoint fit | at most 2 LSB | 0.533 | 1.000 | 0.669 | extracted | met |
| wakeup | at most 5 us | 2.731 | 3.031 | 2.631 | extracted | met |
| wakeup_stretch | at most 1.5 us | 2.731 | 3.031 | 2.631 | extracted | missed (stretch row; wake count of 10) |
| vcmi_settle | at most 1 mV | 0.025 | 0.094 | 0.018 | extracted | met |
| overload_recovery | at most 2 LSB | 2 | 3 | 2 | extracted | missed at ss, pending |
| residue_error | at most 0.6 mV | 1.89 | 26.8 | 1.69 | extracted | missed, pending |
| vcmi_step | at most 5 mV | 22.9 | 24.2 | 17.1 | extracted | missed, pending |
| sum_cm | at most 30 mV | 21.2 | 28.4 | 26.7 | extracted | met |
| ota_phase_margin | at least 60 deg | 80.6 | 74.7 | 79.3 | extracted | met |
| cm_phase_margin | at least 60 deg | 76.1 | 71.5 | 79.1 | extracted | met |
| booster_phase_margin | at least 60 deg | 63.3 | 64.3 | 64.8 | extracted | met |
| ota_gain_fs: DC gain at +/-0.4 V output | at least 74 dB | 81.8 | 82.3 | 78.0 | schematic (OTA alone) | met |
| standby_current | at most 1 uA | 0.125 | 0.158 | 0.515 | extracted | met |
| power (typical only) | at most 1.2 mW | 0.603 | | | extracted | met |
| bias_startup | at most 1 us | 0.208 | 0.312 | 0.178 | schematic | met |
| phasegen_slot | at least 4 ns | 6.28 | 9.07 | 5.36 | schematic | met |
| phasegen_gap | at least 1 ns | 1.37 | 1.93 | 1.13 | schematic | met |
| model_agreement: model against transistor codes | at most 1 LSB | 1 | 1 | 1 | model and extracted | met |
| dnl | at most 0.95 LSB | 0.328 | 0.382 | 0.485 | model | met |
| sndr | at least 56 dB | 57.21 | 57.35 | 56.10 | model | met |
| inl_stretch | at most 1 LSB | 0.373 | 0.335 | 0.491 | model | met (stretch row) |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | | RTL | met |
| flow_routing, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, 3.517, 0.124 | | | stock OpenROAD flow | met |
| ota_phase_margin of the core alone (core_loop, mdac_core configuration) | at least 60 deg | 82.0 | 84.6 | 80.9 | extracted | met |

The planted faults were caught in that run: the bias start-up injector left open (bias_startup row), a
dropped weight of D9 in the correction adder (logic bench), a Cs unit of pair A drawn to the Cf bus (the
model check, `make model-check`, read a DNL of 5.05 LSB), and, in the core's configuration, the layout fault
cap_top_open (one capacitor unit's top plate left unconnected), which LVS caught. The MDAC core passes DRC
and LVS in sign-off; its drawn area is 121,540 um2 (doc/layout.md). The SNDR at ff_85C_1v32 has 0.10 dB of
margin; the transfer cycle, which the noise budget drops (doc/design_review.rst), is still in the circuit. At
the crossings of the specification's ranges, residue_error, vcmi_step, sum_cm, phasegen_gap and
booster_phase_margin each miss at one or more crossings; these are listed in doc/benches.md, from runs made
before the longer RST of commit 3e8121e. The CI's CPU time, 271 CPU-minutes against a budget of 180, is broken
down there too, and is not met. A last clean-clone run of commit bf6d95a (documents and the power deck's
time-out since) ended the same way with the same figures, in 293 CPU-minutes and 42 minutes.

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

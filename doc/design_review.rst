Design review
=============

The plan was reviewed before any design work by readers who had no part in it. They worked concrete cases
through it by hand and reported only faults they could show. The table keeps each finding, its severity, the
fix that the design carries and the test or run that covers it. Cases C1 to C3 come from a second reading of
the plan and were checked against the built design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 16 DC inputs sat on the binary grid, so the residue was zero after four cycles and the low
       cycles and adder weights were never exercised.
     - Serious
     - Inputs at -0.3700 + k x 0.04933 V and the wake-up input at +0.2963 V, off the grid.
     - converter and wakeup benches; the planted logic fault drop_low_weight.patch, which drops D9's weight
       in the adder and fails the logic bench.
   * - R2
     - With CLK running and EN low, every flip-flop of the logic kept toggling, near 9 uA at ff, 1.32 V, 85 C.
     - Serious
     - CLK reaches the logic only through the kit clock gate (sg13g2_lgcp_1) enabled by EN. The gate
       itself sits on the switched supply VDDL, because on VDD its own clock inverters drew 0.32 uA at
       ff, 85 C, so in standby nothing on VDD sees CLK.
     - standby bench with CLK running.
   * - R3
     - Stability was checked only in the easiest state. In C9 and in the decision slot the OTA load drops to
       a third, and the transfer cycle has a feedback factor near 1.
     - Serious
     - A 1 pF per side dummy load on the output in C9, the second pole placed for the worst state, and the
       loop bench run in every state in which the OTA closes a loop.
     - loop bench (transfer, amplify, C9, decision slot, wake hold; the worst margin is printed).
   * - R4
     - An over-range input left charge on the summing nodes that leaked into the next code, and the wake-up
       started from an OTA on its rail.
     - Serious
     - The summing nodes are shorted to VCMI in the gap before C0 (now in every gap, see the residue entry
       in doc/failures.md), and pair B holds the OTA in unity feedback with the CMFB running through the
       wake count.
     - overload bench (+0.45 V and -0.45 V each followed by 0 V, row overload_recovery, pending) and the
       wakeup bench.
   * - R5
     - The standby budget left out phasegen and underrated logic leakage at ff, 85 C.
     - Serious
     - Separate standby lines for logic and phasegen, small cells, no decap cells. The cells measured
       1.21 uA (logic) and 1.12 uA (phasegen) at ff, 85 C, so the fallback is fitted: a long-channel
       PMOS header cuts VDDL, the supply of the logic and of all of phasegen but its output drivers.
     - standby bench with the logic as kit gates on transistors (0.35 uA at ff_85C_1v32).
   * - R6
     - A 40% duty cycle shortened amplify to 37 ns at the slow corner.
     - Moderate
     - Only the rising CLK edge is used; amplify is the period less the decision slot.
     - converter bench at 30% and 70% duty at ss_0C_1v08, run outside CI by `make duty`: 0.600 LSB at
       both (doc/benches.md).
   * - R7
     - The OTA noise line of the budget was too low.
     - Moderate
     - Budget corrected; the transfer cycle is dropped if the model shows under 1.5 dB of SNDR margin.
     - sndr row of the model (model_mc bench, 30 mismatch samples a corner).
   * - R8
     - The CI time was over 300 CPU-minutes.
     - Moderate
     - The 16 inputs back to back after one wake-up, the over-range inputs on a bench of their own, faults
       on short benches, and the settings of V1. A whole-converter run still takes about half an hour of
       CPU, so the budget of V9 replaces the first aim.
     - CPU time of every bench, recorded in doc/benches.md.
   * - R9
     - The wake-up sum left out the synchroniser and the output cycles.
     - Moderate
     - Budget of 2.4 us; the 1.5 us stretch row stays unmet with a wake count of 10.
     - wakeup bench at every corner.
   * - R10
     - Swing and gain were sized at the CI slow corner, not at the headroom crossing ss, 1.08 V, 85 C.
     - Moderate
     - Swing and gain sized at that crossing.
     - OTA bench at the crossing, and the crossing runs before the corners are closed.
   * - R11
     - No power-on reset, so the sequencer could start in any state while VDD ramps with EN high.
     - Moderate
     - A power-on reset from the bias block holds the logic, and unused states decode to the start state.
     - logic bench from random initial states with EN high; startup bench with a supply ramp.
   * - R12
     - Transmission gates at mid-rail at ss, 1.08 V, 0 C may not conduct.
     - Moderate
     - Swept first: the gate read 8.7 kohm. The PMOS well is now tied to the switch terminal, and signal
       switches use two units of twice the size, about 1 kohm at that corner (doc/failures.md).
     - switch_ron bench at ss_0C_1v08.
   * - C1
     - A supply header in standby would unpower the switch drivers and leave every gate's PMOS on.
     - Serious
     - The header is fitted (R5), but only the last gate of each switch driver stays on VDD, and it
       clamps its output to the off state while ENL is low. The logic and phasegen latches are held in
       reset by ENL, which rises only once VDDL is above mid-rail, so they wake on a full supply.
     - standby bench; phasegen bench (state_errors = 0 at every corner).
   * - C2
     - TRACK was not defined for the first sample after wake-up, so codes could be paired with the wrong
       channel.
     - Serious
     - TRACK is high in the last wake cycle as well as in C9, and the nth VALID after EN belongs to the nth
       TRACK pulse.
     - logic bench (TRACK pulses counted against VALIDs); converter bench, which pairs each code with the
       input sampled at its TRACK pulse.
   * - C3
     - The residue bench stepped 0.75 V, less than full scale, so a core could pass the bench and miss the
       requirement.
     - Moderate
     - The bench steps the output from -0.4 V to +0.4 V and back, using a sampled 0 V input with D = -1
       and then D = +1.
     - residue bench.

Review of the first build
-------------------------

The first landing of the whole converter was read again, and three benches were run with more nodes saved.
Each finding gives its severity, the fix that the design carries and the run or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A whole-converter run took an hour, and the deck stopped with "timestep too small" at the enable
       edge unless the whole run was held at reltol = 1e-4.
     - Serious
     - Traced in PSP's evaluation (doc/failures.md): in a long step across a logic edge Newton wanders
       off for up to 100 iterations, PSP (through OSDI) limits no voltage between iterations, and ngspice
       retries from the diverged iterate, so no shorter step recovers. The converter, wakeup, overload,
       power and phasegen decks now run at the default tolerance with a breakpoint every 0.25 ns where
       the circuit switches (after both clock edges, across the enable edge and the power-on reset),
       which saves a fifth to three tenths of their CPU. The decks with XSPICE devices keep ngspice's
       default trtol (ngspice had lowered it to 1), and the over-range inputs moved to their own bench,
       so the 16-input converter deck is 18.6 us long.
     - CPU time of every bench in doc/benches.md; the converter at tt_27C_1v20 at both settings, with all
       16 codes equal (doc/benches.md).
   * - V2
     - The residue error at the slow corner was gain lost at full-scale output.
     - Serious
     - Output branches at about 50 uA with wider fold sources and cascodes, the sinks with their own
       density replica as the CMFB reference, and the fold drains 0.17 V below VDD; the ota bench applies
       the DAC state that each output sign really has.
     - Row ota_gain_fs (ota bench, DC gain at +/-0.4 V differential output, at least 74 dB); residue_error.
   * - V3
     - An over-range input corrupted the next code through charge left on the summing nodes and the dummy.
     - Serious
     - RST on two switch units per side, the dummy plates cleared to VCM in the same pulse, and the top
       plates of the old pair back at VCMI (P1 at LATCH) before the new pair closes. With the second OTA
       the fold nodes come back slowly from a railed cycle, so RST now lasts 2.5 to 4.1 ns (Crstoff
       9.5 um) and the new pair closes once they are within about 150 mV. The figures of the CI run are
       in the README; the row stays pending where it is missed (doc/failures.md).
     - Row overload_recovery on the overload bench (0 V, +0.45 V, 0 V, -0.45 V, 0 V) at every corner.
   * - V4
     - VCMI stepped 56 mV at each pair swap, and the summing-node common mode sat 120 mV off.
     - Serious
     - VCMI from an NMOS source follower on a replica stack with 6 pF, and more headroom for the tail.
       The step per cycle is still about 17 to 25 mV after three attempts (pair B's top plates leave the
       wake hold off VCMI, and full-scale slewing moves the output common mode), so vcmi_step is pending.
       sum_cm is met at the three corners and missed at two slow, hot crossings (doc/benches.md).
     - Rows vcmi_step and sum_cm (residue bench) and vcmi_settle (wakeup bench).
   * - V5
     - The switched logic supply dipped 70 mV at each clock edge while phasegen was timed on a steady supply.
     - Moderate
     - phasegen timed on the header's VDDL with the logic's gates on it. The header is 32 um wide with
       3.75 pF of decoupling, and the latch window and bottom-plate delay are longer; the dip of up to 300 mV
       with the logic on VDDL had cost a pair-select state at ss.
     - Rows phasegen_slot and phasegen_gap (phasegen bench with the header), met at the three corners;
       the gap reads 0.887 ns at the ff_0C_1v32 crossing, a listed miss in doc/benches.md.
   * - V6
     - The schematics have no wires.
     - Moderate
     - Every analog leaf is drawn with wires, signal left to right, differential halves mirrored, the
       supplies at the top and bottom and the reason for each size beside its device; phasegen keeps labels
       between its function groups only. Each redrawn schematic netlists to exactly the lines it did before
       (sorted, comments dropped), so LVS and every figure are unchanged.
     - The OTA and comparator schematics in doc/datasheet.md (make schematic-png); LVS of the core in
       signoff/mdac_core.toml.
   * - V7
     - Every switch had its own n-well on terminal A, four of them on each summing node.
     - Moderate
     - Terminal A of the summing-node switches is on the top-plate side, so no well sits on a summing node.
       Magic extracts no well capacitance on this kit, so the loop, core_loop and residue benches add the
       drawn wells of the output switches (about 90 fF per side) as the kit's n-well diode.
     - Loop, core_loop and residue rows on the extracted core.
   * - V8
     - README figures came from a run that had failed.
     - Moderate
     - Every figure in the README and doc/benches.md names the run that made it.
     - README and doc/benches.md.
   * - V9
     - CI time did not add up once the model and its faults exist.
     - Serious
     - A budget of 180 CPU-minutes for the whole CI; the model agreement will be printed by the converter
       bench itself. Not met: the clean-clone run of commit 48e9fb4 took 232 CPU-minutes on 8 cores (304 on
       commit d27f959, 265 on aaaebad), 230 of them in ngspice, and the budget stays open (doc/benches.md).
     - CPU time of every bench in doc/benches.md.
   * - V10
     - model_mc could not see capacitor mismatch.
     - Serious
     - Every model_mc sample measures each pair's Cs/Cf with the cap_ratio deck, a charge-transfer run of
       the array with that sample's mismatch, and the model takes the ratios from it.
     - tests/test_model.py (the measured ratios change with the seed); rows dnl, sndr and inl_stretch.
   * - V11
     - The repairs' own figures were judged by nothing.
     - Serious
     - Own rows for the OTA gain at full-scale output, phasegen's slot and gaps, and the VCMI figures.
     - The own rows in signoff/ascycle.toml.
   * - V12
     - A booster loop's stability was not shown.
     - Serious
     - Each booster drives its cascode gate through a 0.4 kohm rppd, across which the loop bench injects
       its test signals; booster mirrors at L = 1 um, and the PMOS boosters compensated with 15 x 15 um
       cap_cmim, after the extracted core read 49 to 52 deg with 8 x 8 um (doc/failures.md).
     - Row booster_phase_margin at every corner, on the extracted core; 59.8 deg at the ff_0C_1v32
       crossing on the schematic is a listed miss in doc/benches.md.
   * - V13
     - The transfer-cycle decision came after the layout.
     - Serious
     - Noise budget worked before the layout (below).
     - noise bench; the decision below.
   * - V14
     - The converter bench read its inputs at the sampling kick.
     - Moderate
     - Each input is the mean over 30 to 10 ns before its sampling edge.
     - tests/test_measure.py, a record whose input is kicked at the edge.

Review of the drawn core
------------------------

The drawn and extracted core was read against its rows at the three corners. V15, V18 and V19 are fixed in
this build. V16, V17 and V20 to V23 (standby and wake-up as the chip meets them, and the CPU budget) are not
built yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V15
     - The OTA's tail carried more than a fold source, so a full-scale step starved one fold node, its
       PMOS cascode turned off and its booster railed (residue error 26.8 mV at ss_0C_1v08).
     - Serious
     - Tail cut to 12 units of the bias diode with the input pair at a gm/ID near 27, fold sources at
       1.3 to 1.45 times the tail at every corner, the output stack and the booster mirrors resized so that
       the full-scale gain stays over 74 dB, and the sink replica at the sink density (doc/failures.md).
     - The residue bench's fold_min_v, booster_swing_mv and booster_rail_mv; rows residue_error, vcmi_step
       and overload_recovery on the extracted core; the noise bench before and after (doc/failures.md).
   * - V18
     - Loop margins were taken only at zero differential output.
     - Serious
     - The loop bench and the ota bench take every loop (main, common mode and each booster) in every
       state at 0 V and at +0.4 V and -0.4 V differential output, with the DAC state of that sign.
     - Rows ota_phase_margin, cm_phase_margin and booster_phase_margin, the worst over the three outputs.
   * - V19
     - Switch wells sat on terminal A and were forward-biased by up to 0.4 V in normal operation and
       0.85 V in an over-range run.
     - Moderate
     - Every switch well is on VDD, except those of the top-plate, summing and reset switches, whose
       terminals stay near VCMI and whose wells are on VCMI. The feedback switches take four units for
       their on-resistance at mid-rail at the slow corner.
     - Own row switch_well (overload bench, well_forward_v at most 0.2 V); switch_ron at mid-rail.

Noise budget and the transfer cycle
-----------------------------------

The budget is worked at ff_85C_1v32 with bcs capacitors, where kT is largest and the capacitors are
smallest, for a -1 dBFS sine (0.252 V rms differential). ngspice has no periodic noise analysis and its
devices are silent in transient, so the amplifier terms are estimates from .noise of the held transfer and
amplify states (`signoff sim signoff/ascycle.toml noise --corner ff_85C_1v32` on commit f78285b, extracted core: 201.8 uV in
transfer and 323.6 uV in amplify), integrated from 1 kHz to
10 GHz at the differential output. Every sampling event on a pair of 0.90 pF per side (the cap_ratio bench
reads Cf = 450 fF at that corner) adds 2kT/C, 105 uV differential.

.. list-table::
   :header-rows: 1

   * - Term
     - Referred to the input (uV rms)
   * - input sampling on pair A, 2kT/C
     - 105
   * - OTA and switches in the transfer (C0), noise_transfer_uv
     - 202
   * - pair B sampling the transfer output, 2kT/C
     - 105
   * - later cycles, (noise_amplify_uv² + (2kT/C)²) / 3, since the gain of 2 divides each cycle's term by 4 in power
     - 196
   * - sum with the transfer
     - 318 (223 without the transfer)
   * - quantization, 1 LSB / √12
     - 226

With quantization the noise is 390 uV, so the signal-to-noise ratio is 56.2 dB before any distortion or
mismatch, a margin of 0.2 dB to the specification's 56 dB. That is under the 1.5 dB that the plan set, so the
transfer cycle goes: the comparators take the first decision on VIN directly, and C0 amplifies with it.
Without the two transfer terms the noise is 317 uV with quantization, 58.0 dB, a margin of 2.0 dB.

The transfer is not removed yet. The change reaches the comparators (an input path from VIN), phasegen, the
sequencer and the loop states, so it gets its own review first, and it is listed in signoff/pending. The OTA
is the larger part of both the transfer and the later terms. In the first build's OTA at tt_27C_1v20 the two
fold sources gave 40% of the transfer-state output noise, the input pair 18% and the sinks 14% (.noise
contributions, noise bench), so the OTA's own noise is the next lever after the transfer.

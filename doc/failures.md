# Design failures

Each note gives the symptom, its cause and the fix, with the bench and corner that showed it.

## Transmission gate at mid-rail (switches)

Symptom: `signoff sim signoff/ascycle.toml switch_ron --corner ss_0C_1v08` on a gate of a 4 um NMOS and an 8 um PMOS with its well on VDD gave 7.6 kohm at 0.55 V and 8.7 kohm at 0.60 V, against 1.2 kohm at worst at tt_27C_1v20. Both halves have about 0.53 V of gate drive at mid-rail on a 1.08 V supply, and at the slow, cold corner that is barely above threshold. The PMOS loses more through the body effect of its well at VDD.

Cause: the switch was sized before the sweep that the design review asked for (R12).

Fix: the PMOS well is tied to the switch terminal A (the driven side), which removes its body effect. The same gate then read 4.4 kohm at 0.55 V and at worst at ss_0C_1v08 (0.73 kohm at tt_27C_1v20, 0.32 kohm at ff_85C_1v32). The unit cell is now twice that size (an 8 um NMOS and a 16 um PMOS), which reads 2.05 kohm at worst at ss_0C_1v08 and 0.40 kohm at tt_27C_1v20, and signal switches are two units in parallel, about 1 kohm at the slow corner.

## OTA open-loop gain of 51 dB (ota)

Symptom: the first folded cascode read a0_db = 51.4 at tt_27C_1v20 and 50.5 at ss_0C_1v08 in `benches/ota.sp`, with settle_error_mv of 3.4 to 5.8 against 0.6.

Cause: with about 0.2 V across each output device, NMOS output resistance is poor (Early voltage about 1.1 V at L = 0.5 um and 1.5 V at L = 1 um), so a plain cascode gives only 0.3 to 0.5 Mohm a side. Finite gain alone gave about 2.7 mV of the settling error.

Fix: both cascodes are gain-boosted, with PMOS-input boosters for the NMOS cascodes and folded-cascode NMOS-input boosters for the PMOS cascodes. The OTA now reads 77.6 dB at tt_27C_1v20 and 76.3 dB at ss_0C_1v08.

## Booster oscillation near 100 MHz (ota)

Symptom: a transient of the boosted OTA rang at about 100 MHz although the ac margin read 84 degrees.

Cause: the NMOS booster's mirror at 4u/4u put a pole near 60 MHz, and the booster's own loop had about 19 degrees of margin. A later version had a poorly damped booster pole pair near 150 MHz, which cut the transfer-state margin to 40 degrees at ss_0C_1v08.

Fix: booster devices at L = 1 um, and 96 fF of cap_cmim on each booster output. The transfer-state margin came back to 82 degrees.

## Output common mode 18 mV off VCM (ota)

Symptom: with P1 and P2 clocked, the output common mode settled 18 mV from VCM, and the CMFB corrected only about 10% a cycle at ss_0C_1v08.

Cause: the sinks needed CTRL 18 mV above the IOTA diode voltage because of length modulation in the fold sources and the tail. The 0.5 um CMFB switches barely conducted at mid-rail on 1.08 V, and the refresh capacitor was small next to the gate capacitance on CTRL.

Fix: sinks widened from 80 um to 100 um, CMFB switches 2u/4u, refresh capacitors of 294 fF. The output common mode now settles within 10 mV in 0.5 to 0.8 us after EN.

## OTA and bias standby of 884 nA (ota, bias)

Symptom: bias and OTA drew 884 nA at ff_85C_1v32 with EN low in `benches/startup.sp`.

Cause: the power-down clamps put the full supply across single off devices whose gates sat at the wrong rail, and a PMOS clamp on a booster node put the supply across a booster NMOS.

Fix: EN-gated NMOS stacks under the bias branches, NMOS clamps to ground on the booster outputs and on the OTA outputs. Now 133 nA at ff_85C_1v32.

## Logic standby of 1.21 uA (logic)

Symptom: the 130-cell logic as kit gates drew 1.21 uA at ff 1.32 V 85 C with EN low, against its 0.35 uA share of the 1 uA row. The 41 flip-flops alone leaked 0.81 uA.

Cause: kit cell leakage at 85 C is about three times what the budget assumed.

Fix: the planned fallback. The logic runs from VDDL, a supply that a long-channel PMOS (the header cell) switches off while EN is low. ENL, which holds the logic in reset, rises only once VDDL is above mid-rail, so the flip-flops leave reset on a full supply. `benches/logic_standby.sp` reads 0.33 uA at ff_85C_1v32 with CLK running, including the header and its sense gates.

## Phase generator standby of 1.12 uA (phasegen)

Symptom: phasegen drew 1.12 uA at ff_85C_1v32 with EN low and CLK running, against its 0.25 uA share.

Cause: plain leakage of about 100 kit cells on VDD (about 12 to 21 nA for each delay cell or flip-flop, 6 to 19 nA for each driver).

Fix: the delay chain, the mode and decision latches, the window logic and the clock gate moved onto VDDL, the supply switched by the header cell. Only one clamping driver per output stays on VDD: X = NOR(enable_b, select_v) and X_B = NAND(enable, select), with select_v = NAND(ENL, select) on VDD so that both PMOS of every NOR are off in standby. The clock gate on VDD alone drew 0.32 uA at ff 85 C with CLK running, because its internal clock inverters toggle, so it went onto VDDL too and nothing on VDD sees CLK in standby. phasegen now reads 0.192 uA on its VDD pin at ff_85C_1v32 in `benches/phasegen.sp`, with 396 transistors against 702.

## Phase generator delay chain on rppd (phasegen)

Symptom: "Timestep too small, trouble with node vddl" at ss and tt with an rppd and cap_cmim RC delay chain, and rppd model warnings of a voltage beyond its vmax.

Cause: the rppd model misbehaves in a fast RC stage on a ramping supply.

Fix: each delay stage is a long-channel NMOS (W = 0.5 um, L = 2 to 3 um) discharging a small cap_cmim, reset by a short PMOS and followed by one inverter. The long NMOS also spreads less over corners than gate delays.

## Phase generator latches waking in the wrong state (phasegen)

Symptom: the pair-select latch woke as 1 at ss 85 C, and at ss it failed to write in its 0.6 ns window.

Cause: the latches were meant to reset by staying open while ENL is low, but ENL rises at VDDL mid-rail and the loop drifted first. The pair-select loop also drives a large fan-out.

Fix: a NAND reset on ENL for the pair-select and transfer latches, and _2 cells in the pair-select loop. The input-tracking, first-cycle and decision latches still wake in a random state until the first slot ends, which only acts in the first wake cycle.

## Comparator trip point and kickback (comparator)

Symptom: with REFP - REFN = 100 mV the comparator tripped near 106 mV, and a 1 mV overdrive test picked the wrong side.

Cause: kickback through the 500 ohm source moved the trip point. The input devices at 0.6 V and 0.5 V have unequal gm, while the references are stiff.

Fix: the bench now models the OTA-side 0.5 pF, finds the trip point first and tests 1 mV either side of it. The 6 mV shift stays well inside the 1.5-bit redundancy.

## Ladder current of 7.7 uA (ladder)

Symptom: the ladder drew 7.7 uA instead of 10 uA.

Cause: the modelled rppd sheet resistance was higher than 260 ohm/sq predicts, and the gating switches added about 2.4 kohm.

Fix: segments shortened from 9.5 um to 7.6 um and wider gating switches. Now 9.7 uA at tt_27C_1v20.

## Strobe too close to the bottom plates (phasegen)

Symptom: STROBE rose only 0.17 ns after the bottom switches opened, and the gap between feedback pairs was 0.98 ns at tt.

Cause: the bottom-plate path runs through four gates and a driver, and the gap path was one delay cell short.

Fix: one more sg13g2_dlygate4sd3_1 in the strobe path and one after the reset tap.

## Loop bench operating point with KLU

Symptom: `benches/loop.sp` aborted every ac analysis with "Too many iterations without convergence", while a plain op of the same state converged.

Cause: the operating point that ngspice computes for an ac analysis does not converge with the KLU solver after the switch controls are altered.

Fix: KLU is set only in the transient decks, where it is 1.4 times faster, and the loop bench uses the default solver.

## Residue error: summing-node charge carried into the next pair (residue)

Symptom: `benches/residue.sp` read 1.74 mV at tt_27C_1v20 with the first phase generator, then 3.39 mV at tt_27C_1v20, 2.99 mV at ss_0C_1v08 and 5.52 mV at ff_85C_1v32 with the second, against 0.6 mV. The output had settled (the same value 45 ns and 90 ns into amplify), the loop gain in that state was 68.8 dB at 1 kHz in `benches/loop.sp`, and the error had the same size for both step directions, so it looked like a gain error.

Cause: a waveform of the tt run showed the differential charge on the new feedback pair's top plates change by about 1 fC in the 0.2 ns in which its summing-node switch closes, before either bottom plate moves. The summing nodes held +5.4 mV differential at that moment: the comparator strobe and the CMFB refresh in the slot kick the output by about 30 mV, the old pair had not settled that out when it let go, and the parasitic capacitance of the summing nodes kept the error and handed it to the new pair. The kick follows the decision, so the error follows the sign of the residue.

Fix (attempt 2): RST now shorts both summing nodes to VCMI in every gap between feedback pairs, not only before C0, so every new pair meets summing nodes at the voltage its top plates were sampled at.

## Time step too small at the enable edge (converter, power)

Symptom: in a whole run, `benches/power.sp` at tt_27C_1v20 and `benches/converter.sp` at ss_0C_1v08 stopped with "Timestep too small" about 5 ns after EN rose (the first at the node vrefp), while the same decks ran at other corners.

Cause: the enable edge starts the bias, the ladder, the switched supply and the OTA at once, and with ngspice's default tolerance the solver lost its way in that transient.

Fix: the whole-circuit decks run with reltol = 1e-4, which passed the edge at ss_0C_1v08 and ff_85C_1v32 in a 0.8 us trial and was faster there than a looser tolerance with a tight charge tolerance. The operating point with EN low had also failed at ss_0C_1v08, because the switched supply and the powered-down bias are defined only by leakage, so these decks now start from rest with uic and charged reference pins.

## Time step too small in the power run (power)

Symptom: `benches/power.sp` at tt_27C_1v20, with the logic as kit gates, stopped with "Timestep too small" at 0.65 to 0.80 us, first at the clock input and, after that run was repeated, at the reference pin vrefp. The same circuit with the co-simulated logic ran on.

Cause: not found. A 1.2 us trial with rshunt, maxord = 2 or looser absolute tolerances stopped at vrefp too, and a trial with trapezoidal integration ran through.

Fix: the power deck uses trapezoidal integration, as the standby deck already did.

## Inputs applied a conversion late in the converter bench (converter)

Symptom: the clean-clone run of commit 896e07a read 19 codes instead of 20 at every corner, and 59 LSB of code error at ss_0C_1v08 while tt_27C_1v20 and ff_85C_1v32 read 0.88 and 0.80 LSB on their 16 ramp codes.

Cause: the deck assumed the first TRACK pulse would end 1.4 us into the run. Since the decks start from rest, the power-on reset holds the logic for 0.5 to 0.9 us, and the first TRACK pulse ends at 1.9 us (tt), 2.2 us (ss) and 1.8 us (ff). At ss every input was sampled after it had already changed to the next one, and the last code came after the end of the run.

Fix: each input now changes 0.4 us later, about half a conversion before its sample at every corner, and the run is 23.2 us long. With the codes paired to the inputs that were really sampled, the ss run reads 1.5 LSB over its 15 ramp codes (worked from that run's record, not a new run).

## Over-range recovery (converter, row overload_recovery)

Symptom: in the same run, the 0 V code after +0.45 V read 13.5 LSB high at tt_27C_1v20 and about 66 LSB high at ss_0C_1v08, against 2 LSB, but 0.2 LSB at ff_85C_1v32.

Cause: open. The summing nodes are reset in every gap, so the charge left is elsewhere (the dummy or the tracking pair after clipping, or the OTA still recovering from its rail when C0 starts). This is attempt 1.

Fix: none yet; the row stays in signoff/pending.

## OTA gain lost at full-scale output (ota, V2)

Symptom: `signoff sim benches/crossings.toml ota --corner ss_85C_1v08_bcs` read a0_db 71.0 and 62.1 dB at -0.4 V differential output, and `signoff sim signoff/ascycle.toml ota --corner ff_85C_1v32` read 68.2 dB there, against 74 dB. At ss_0C_1v08 the bench still read 74.9 dB.

Cause: an operating point at +0.4 V output (OUTP = 0.75 V) at ss_85C_1v08_bcs showed the PMOS cascode with 0.14 V across it against a saturation voltage of 0.18 V (gm/gds 5.7), the fold source in triode (0.19 V against 0.22 V) and the sinks at their edge. The mirrors from IOTA carry about 20% more than their width ratio because their drains sit higher than the diode's, so the fold sources ran at 188 uA and the output branches at 90 uA at tt_27C_1v20 instead of the intended 160 and 70 uA. The bench also put the DAC plates at D = +1 for both signs; at -0.4 V output that state cannot occur, and the off CSO switch then forward-biased its well by 0.4 V into OUTP, which cost the -0.4 V point up to 5 dB at the hot corners.

Fix: output branches at about 50 uA (fold sources 12 x a 16 um VBP diode), fold sources 192u/1u, PMOS cascodes 96u/0.3u, NMOS cascodes 64u/0.5u, sinks 75u/1u with their own density replica (MSR) as the CMFB reference, and the fold drains at VDD - 0.17 V. The -0.4 V point of the bench now uses D = -1. a0_fs_db now reads 81.8 (tt_27C_1v20), 82.3 (ss_0C_1v08), 78.0 (ff_85C_1v32) and 75.9 dB (ss_85C_1v08_bcs), with the OTA at 397 uA at tt_27C_1v20 in the ota bench (458 uA before). GBW reads 109, 112 and 96 MHz at tt_27C_1v20, ss_0C_1v08 and ff_85C_1v32. The full-scale step reaches 90% in 8.9, 11.0 and 9.0 ns (8.9, 10.2 and 9.8 ns before), still over the 8 ns of the budget, because with 50 uA in the output branches the fold node of the side that takes the whole tail collapses while the step slews. The error 45 ns into the step fell from 0.14, 0.15 and 0.26 mV to 0.08, 0.07 and 0.14 mV.

## Residue error: summing nodes not at rest when the new pair connects (residue)

Symptom: `signoff sim signoff/ascycle.toml residue --corner ss_0C_1v08` read 2.48 mV, the same at 45 and 90 ns, which V2 had put down to gain lost at full swing. The OTA input held only 0.05 mV differential at 0.4 V output in that run (about 78 dB of gain), so finite gain explained about 0.15 mV of it.

Cause: the differential charge on the new feedback pair changed by about 1.1 fC when it connected. In the slot the comparator strobe and the CMFB refresh kick the output, and pair B was still 7 mV differential at its summing nodes when it let go. RST is high for about 0.5 ns, which took that only to 3.6 mV, and pair A then took the charge of the summing-node capacitance. A scratch copy of the deck with an ideal 100 ohm switch from each summing node to VCMI for 1.3 ns in each gap (a diagnostic, not a design) read 0.78 mV at the same corner.

Fix: the OTA and VCMI work below brought the figure to 0.87 mV (tt_27C_1v20), 1.15 mV (ss_0C_1v08) and 0.38 mV (ff_85C_1v32). The rest needs a summing-node reset that clears the gap, which is changed in another worktree. The row stays open in signoff/pending.

## VCMI moved by the pair swaps (bias, residue, V4)

Symptom: the residue bench, which now prints vcmi_step_mv (VCMI peak to peak within each of C0 to C5) and sum_cm_error_mv (summing-node common mode against an unloaded copy of the bias, 45 ns into each amplify phase), read 32.4, 29.1 and 25.1 mV of VCMI step and 26.8, 39.3 and 19.6 mV of common-mode error at tt_27C_1v20, ss_0C_1v08 and ff_85C_1v32. The OTA tail had 96 mV across it at ss_0C_1v08.

Cause: VCMI came from a 5 uA diode and resistor behind 4 pF, so every returning pair pumped it down and it recovered over several cycles.

Attempt 1: an NMOS source follower at about 19 uA, biased from a replica stack (follower replica on the input-pair replica), 6 pF on VCMI, and the tail headroom resistor RV from 56 to 95 um, with the OTA above. The follower holds VCMI at the end of every cycle within 0.6 mV of the unloaded copy, and the tail now has 162 mV or more at 45 ns. The rows read vcmi_step 23.3, 25.4 and 18.6 mV and sum_cm 25.5, 39.9 and 20.4 mV at tt_27C_1v20, ss_0C_1v08 and ff_85C_1v32. Per cycle at ss_0C_1v08, the steps come from C0 and from the full-scale steps in C2 and C4. In C0, pair B leaves the wake hold with its top plates 122 mV below VCMI, because no reset reaches them while B is held, and dumps that into VCMI. In C2 and C4, one output slews on the sink current while the other has the whole fold current, so the output common mode moves by about 100 mV, and the tracking pair couples it into VCMI.

Attempt 2: twice the follower current and 8 pF on VCMI (scratch run at ss_0C_1v08) read vcmi_step 17.9 mV and sum_cm 40.9 mV.

Attempt 3: CMFB sense and refresh capacitors of 384 and 600 fF, which raised the common-mode loop crossing from about 11 to 44 MHz (scratch run at ss_0C_1v08), read vcmi_step 25.1 mV and sum_cm 25.3 mV, but the larger refresh kick in the slot raised the residue error to 4.0 mV, so it was not kept.

The design keeps attempt 1. With it the wakeup bench reads vcmi_settle_mv of 0.05, 0.22 and 0.22 mV at tt_27C_1v20, ss_0C_1v08 and ff_85C_1v32, so VCMI has settled before C0. Both rows stay open in signoff/pending. What is left needs the wake hold to reset pair B's top plates before C0 and the output common mode held during full-scale slewing.

## Booster loops not shown stable (ota, loop, V12)

Symptom: the loop bench broke only the main differential and common-mode loops.

Fix: each booster now drives its cascode gate through a 0.4 kohm rppd (RGN1, RGN2, RGP1, RGP2). The loop bench injects the series voltage as its Norton pair of currents across that resistor and the shunt current at the gate, and reads the resistor's value from its own copy at the corner. With the booster mirrors at L = 2 um the NMOS boosters read 58.9 deg in the slot state at ss_0C_1v08; at L = 1 um the worst booster margin reads 61.7 (tt_27C_1v20), 63.2 (ss_0C_1v08), 63.1 (ff_85C_1v32) and 62.8 deg (ss_85C_1v08_bcs), with crossings of 49 to 63 MHz.

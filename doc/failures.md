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

Fix: the planned fallback. The logic runs from VDDL, a supply that a long-channel PMOS (the header cell) switches off while EN is low. ENL, which holds the logic in reset, rises only once VDDL is above mid-rail, so the flip-flops leave reset on a full supply. `benches/logic_standby.sp` read 0.33 uA at ff_85C_1v32 with CLK running, including the header and its sense gates, most of it in a clock gate on VDD. With the clock gate on VDDL, where phasegen has it, and the 32 um header, it reads 0.014 uA.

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

Cause, as far as it was found (attempt 1, runs in a scratch copy of the ss_0C_1v08 converter deck): the whole-circuit decks carry XSPICE devices (the co-simulated logic and its bridges), and ngspice then lowers trtol from 7 to 1 for the whole circuit. At reltol = 1e-3 with trtol restored to 7 the deck stops at 275.9 ns every time, whatever the integration method, solver (KLU or sparse), gmin, rshunt, step cap or bridge edges, and with the logic as kit gates it stops there too, naming vrefp. Moving the enable of the bias, the ladder or the core to 500 ns does not move the stop. Moving the enable of the header and phasegen does: with both enabled at 500 ns the edge at 270 ns passes, and with the header, phasegen and no analog block enabled at 270 ns the stop is at 275.0 ns. So the stop comes while the switched supply VDDL ramps through about 0.5 V with phasegen on it. A deck of the header and phasegen alone stops there too. At looser tolerances the same kind of stop also comes 4.6 ns after some CLK edges, when the decision slot ends and the feedback switches close (tt_27C_1v20 at reltol = 3e-4). No single device was shown to be the cause.

Fix: reltol = 1e-4 stays on the whole-circuit decks, where every stop was passed, and the decks with XSPICE devices set `xtrtol = 7` so that ngspice keeps its default trtol. With the step cap raised from 1 ns to 2 ns, 3 us of the converter deck at tt_27C_1v20 took 12,914 accepted time points and 310 s against 25,736 and 527 s before (`rusage all` of scratch copies of the deck, with up to eight other runs on the machine). The 16-input converter deck now also stops at 18.6 us, since the over-range inputs have a bench of their own.

## Time step too small in the power run (power)

Symptom: `benches/power.sp` at tt_27C_1v20, with the logic as kit gates, stopped with "Timestep too small" at 0.65 to 0.80 us, first at the clock input and, after that run was repeated, at the reference pin vrefp. The same circuit with the co-simulated logic ran on.

Cause: not found. A 1.2 us trial with rshunt, maxord = 2 or looser absolute tolerances stopped at vrefp too, and a trial with trapezoidal integration ran through.

Fix: the power deck uses trapezoidal integration, as the standby deck already did.

Later (attempt 2): on the 3 us deck with a 2 ns step cap, trapezoidal integration stopped at 2.106 us at tt_27C_1v20 with "trouble with node vrefp", with a 1 ns cap too, and with rshunt = 1e12 at 1.10 us; gear with reltol = 1e-4, as in the other whole-circuit decks, ran through and read 0.601 mW (scratch copies of the run of `signoff run` on commit 297ed50). The power deck is back on gear.

## Inputs applied a conversion late in the converter bench (converter)

Symptom: the clean-clone run of commit 896e07a read 19 codes instead of 20 at every corner, and 59 LSB of code error at ss_0C_1v08 while tt_27C_1v20 and ff_85C_1v32 read 0.88 and 0.80 LSB on their 16 ramp codes.

Cause: the deck assumed the first TRACK pulse would end 1.4 us into the run. Since the decks start from rest, the power-on reset holds the logic for 0.5 to 0.9 us, and the first TRACK pulse ends at 1.9 us (tt), 2.2 us (ss) and 1.8 us (ff). At ss every input was sampled after it had already changed to the next one, and the last code came after the end of the run.

Fix: each input now changes 0.4 us later, about half a conversion before its sample at every corner, and the run is 23.2 us long. With the codes paired to the inputs that were really sampled, the ss run reads 1.5 LSB over its 15 ramp codes (worked from that run's record, not a new run).

## Over-range recovery (overload, row overload_recovery)

Symptom: the 0 V code after +0.45 V read 13.5 LSB high at tt_27C_1v20 and about 66 LSB high at ss_0C_1v08 in the converter run of 896e07a. The over-range inputs now have their own bench. `signoff sim signoff/ascycle.toml overload --corner tt_27C_1v20` read codes 512, 1023, 522, 0 and 506 (error_lsb 10), and a rerun of the same deck at ss_0C_1v08 with the core nodes saved read 512, 1023, 574, 0 and 474 (error_lsb 62). Attempt 1 was the reset in every gap, which left the cause open.

Cause, in the ss rerun: the +0.45 V conversion rails the residue from C5 on, and in its C9 OUTP and OUTN sit at 1.049 V and 0.000 V with SUMP and SUMN 288 mV apart. Pair B lets go at 4207.7 ns. RST is a runt, above mid-rail only from 4208.55 to 4208.87 ns with a peak of 1.13 V, because the RSTOFF stage had 3 fF and one switch unit per side, and it takes the summing nodes from 304 mV to 198 mV apart. Pair A closes at 4209.8 ns on 196 mV, and its transfer settles at +48.0 mV where the first 0 V transfer settled at +0.01 mV, so about 245 fF per side carries the difference into 1 pF. The dummy plates keep 1.050 V until the next C9 at 5110 ns, where they kick the output to +531 mV. That settles within 40 ns, so it costs no code, but we clear them anyway.

Attempt 2: RST on two switch units per side, a 2.2 ns pulse at ss (Crstoff 6.5 um), and the dummy plates cleared to VCM in the same pulse. In a first version of `benches/overload_core.sp` (the MDAC core with bias, comparators and phasegen, modes from the bench, 6 minutes a run) the second 0 V transfer still read -1.76 mV against the first at ss_0C_1v08, which is 2.25 LSB. The summing nodes were now within 5 mV when pair A closed, but pair B's top plates were still 230 mV apart. BTOP closed at the same moment as ASUM, and as B's top plates went to VCMI the junction of B's summing switch (its n-well on BTP, its drain on SUMP) carried the step into the closed node. A variant that also shorted the OTA outputs to VCM during RST moved the floating plates further and read -8.2 mV, so it was dropped.

Attempt 3: P1, and with it the top-plate switches, comes back at LATCH instead of CLOSE, so the pair that was in feedback has its top plates at VCMI while RST is still on, and nothing on the far side of the summing switches moves after the new pair closes. The core bench read -0.055 mV (0.07 LSB) at ss_0C_1v08 (`signoff sim signoff/ascycle.toml overload_core --corner ss_0C_1v08`). In the whole converter the overload bench then read codes 512, 1023, 512, 0, 513 at ss_0C_1v08 (error_lsb 1) and 512, 1023, 509, 0, 512 at both tt_27C_1v20 and ff_85C_1v32 (error_lsb 3), from `signoff sim signoff/ascycle.toml overload --corner CORNER`. The row is still missed at tt and ff after three attempts, so it is handed back at 3 LSB.

What is left, from a rerun of `benches/overload_core.sp` at tt_27C_1v20 with the core nodes saved (-2.54 mV, 3.3 LSB): the summing nodes are within 0.4 mV and pair B's top plates within 1 mV when pair A closes, yet the charge across A's capacitors settles 2.55 fC away from the first transfer, 1.4 fC of it gained during the RST pulse. Pair A's top plates are sampled at the C9 edge while the summing nodes are still 281 mV apart, and each top plate is joined to its summing node by the off summing switch (its PMOS n-well on ATP, its drain on SUMP, about 6 fF). When RST pulls the summing nodes together, that capacitance pushes about 1.7 fC into A's floating plates, and A carries it into the transfer. In a diagnostic copy of the core with the well of A's summing switches on VDD, the error fell to -0.76 mV (1.0 LSB). The remainder matches the input pair's gate-drain capacitance, with the fold nodes still 47 mV apart at closing because the OTA output is still railed then. The next step is to open pair A's top plates for the input only after RST has cleared the summing nodes (C9 tracks VIN, so its sampling edge can move into the gap), or to keep the residue off the rails.

Later, with the second OTA (V2) and the extracted core, the row read 9, 10 and 11 LSB at tt_27C_1v20, ss_0C_1v08 and ff_85C_1v32 in the clean-clone run of d5da98e. The core bench shows the same settled error on its own: +7.20, +7.36 and +8.63 mV (9.2, 9.4 and 11.1 LSB) for the 0 V transfer after +0.45 V, with the summing nodes within 0.02 mV from 80 ns on.

Cause: the OTA is still coming back from the railed C9 when pair A closes. In that cycle the input pair steers the whole tail into the FN side, which the 50 uA fold source cannot carry, so FN collapses to 0.19 V and its booster drives GPN to VDD, cutting off that PMOS cascode. FN recovers only once RST equalizes the inputs, at about 0.3 V/ns, so the fold nodes were still 450 mV apart when ASUM closed at tt_27C_1v20 (against 0.2 mV in the first transfer), and the floating summing nodes drifted about 10 mV between the end of RST and ASUM. Zero-volt sources in series with the input-pair gates and A's summing switches (scratch copy of the core bench with every node saved from 900 ns) counted +7.11 fC into the input-pair gates from ASUM closing to 90 ns, against +0.04 fC in the first transfer, which is 7.1 mV of the 7.2 mV on about 1 pF per side; A's off summing switch added -1.15 fC as before. With the first OTA the fold nodes had been only 47 mV apart at closing.

Attempt 4: Crstoff from 6.5 to 9.5 um, so RST lasts 2.8 ns at tt_27C_1v20 and 4.1 ns at ss_0C_1v08 (1.5 and 2.1 ns before) and CLOSE follows it, and the fold nodes are 155, 125 and 140 mV apart when ASUM closes (tt, ss, ff). Amplify is shorter by the added RST time, and the residue row, read 45 ns after closing, loses nothing. On commit 3d109c9 with this change, with the extracted core and at reltol = 1e-4 (`signoff sim signoff/ascycle.toml BENCH --corner CORNER` in a scratch worktree), the core bench read +0.82, +0.78 and +2.04 mV (1.05, 1.00 and 2.61 LSB), the overload bench read codes 513, 1023, 514, 0, 515 (tt, error_lsb 2), 512, 1023, 513, 0, 509 (ss, 3) and 513, 1023, 515, 0, 514 (ff, 2), the residue error at tt_27C_1v20 1.334 mV against 1.488, and the phasegen bench at tt_27C_1v20 rst_width 2.84 ns, gap 1.36 ns and no state errors. The row is still missed at ss_0C_1v08, by the 0 V code after -0.45 V, which the core bench (only +0.45 V) does not show and which is not traced yet. Starting RST at SLOT instead of LATCH read -0.59 mV (0.75 LSB) at tt in the core bench without closing later, but it puts RST within a gate delay of the feedback pair's release and was not kept. In the clean-clone run of commit aaaebad the row read 2, 3 and 2 LSB (tt, ss, ff), dc_codes 0.733, 0.600 and 0.993 LSB, and the residue error 1.33, 23.8 and 1.44 mV. The cure is an OTA whose fold node does not collapse while the output is railed, or a residue kept off the rails (V2).

Fix: RST drives two units per side and lasts 1.4 ns at ff_85C_1v32, 2.1 ns at ss_0C_1v08 and 2.8 ns at ss_85C_1v08 (`benches/phasegen.sp`). Two more units clear the dummy plates to VCM, and the top plates return at LATCH. A RST pulse that starts at LATCH makes the gap between feedback pairs 3.4 to 6.9 ns, against 1.3 to 2.5 ns before, which shortens amplify by as much. The same timing also removed most of the residue error that the residue note above left open, which was the old pair's summing-node error handed on in the same way: `signoff sim signoff/ascycle.toml residue` read 0.72 mV at tt_27C_1v20 on 12f7483 and now reads 0.069 mV at tt_27C_1v20, 0.166 mV at ss_0C_1v08 and 0.081 mV at ff_85C_1v32.

Later: with the second OTA (V2) and the core on its extraction, the whole run of commit 297ed50 read error_lsb 10 at ss_0C_1v08 and 9 at tt_27C_1v20 and ff_85C_1v32, and the clean-clone run of commit d5da98e read 9, 10 and 11. The cause of the rise from 3 LSB has not been traced in waveforms yet; the row stays in signoff/pending with these figures.

## Residue error on the extracted core (layout, residue)

Symptom: with the MDAC core simulated on its extraction, `signoff sim signoff/ascycle.toml residue --corner
tt_27C_1v20` read 9.26 mV against 0.6 mV, where the same bench reads 0.62 mV on the extracted devices with
every wiring capacitor removed.

Cause: two kinds of wiring. First, coupling into the summing nodes from lines that swing: in the array's bus
channel the ATN bus ran beside the ASP bus (7.5 fF from a P-side bottom plate onto the N-side top plate, and
4.8 fF for pair B), and in the OTA the INN spine ran beside the OUTP spine and the INP track beside the OUTN
track (about 4 fF each). Removing either group of capacitors from a copy of the run took about 3 mV off.
Second, what is left once those are gone: a waveform of the run shows the comparator strobe and CMFB refresh
kicking the output about 60 mV at the start of the slot, and the old pair still holding 14.6 mV across the
summing nodes when it lets go (3.0 mV with no wiring, because the extra 100 fF on each summing node slows
the recovery). RST is high for about 0.4 ns and brings that only down to 3.7 mV before the new pair closes,
so the wiring capacitance carries the rest into the next residue (the mechanism of the earlier residue note).

Fix (attempt 1, layout): each top-plate bus between two grounded shields, both top plates of a pair run
equally far, the OTA inputs between supply spines and away from the output tracks. The cross couplings fell
to 0.5 fF at most and the bench read 3.44 mV at tt_27C_1v20. The remainder needs a summing-node reset that
clears the slot's kick (a longer RST pulse or a wider reset switch), which is phasegen's and the core
netlist's, not the layout's.

## Decision-slot operating point on Magic's own netlist (loop)

Symptom: the loop bench's decision-slot state failed its operating point on Magic's finger-by-finger netlist
of the core (gmin and source stepping failed, then "Timestep too small" at vrefp in the transient operating
point), while the other states and the schematic converged.

Cause: in the slot neither pair B nor the dummy load is switched to anything, so BTP, BTN, BSP, BSN, BFP,
BFN, DUMP and DUMN float, held only by the leakage of off switches whose n-wells sit on some of those very
nodes. With 848 separate fingers, Newton did not find that point. A scratch copy of the slot state with
1 Gohm from each of those eight nets to VCMI converged in 4.8 s of CPU with dynamic gmin stepping.

Fix: the configurations simulate the merged netlist (141 devices), on which every state converges by dynamic
gmin stepping at tt_27C_1v20, ss_0C_1v08 and ff_85C_1v32. Holding those eight nets through DC-only servos
in the loop bench would make the slot state robust on any netlist.

## Switched logic supply dip with the logic on it (phasegen, header)

Symptom: with the logic's gate netlist on VDDL, `benches/phasegen.sp` at ss_0C_1v08 saw VDDL fall by 90 to 165 mV about 2 ns after each clock edge, deeper as the logic's registers filled, and at the 1000 ns edge the pair-select latch kept SELA = 0, so pair B stayed in feedback (state_errors 24). The dip was 200 mV at tt_27C_1v20 and 300 mV at ff_85C_1v32. The review had seen 70 mV at ss in the residue bench, which has no logic on VDDL.

Cause: in the first 2 ns after an edge the 41 flip-flops and phasegen drew about 0.27 pC from the 1.9 pF of decoupling and only 0.07 pC through the 8 um header, which has about 2 kohm at ss. The pair-select latch is open only from SLOT to LATCH, 0.5 ns at ss with the 2.16 um Clatch, and VDDL was still 34 mV low there. In the same bench the gap between P1 falling and P2 rising was 0.91 ns at tt_27C_1v20 and 0.95 ns at ff_85C_1v32.

Fix: the header is 32 um wide and VDDL has 3.75 pF (four 25 um squares), Clatch is 6 um, which opens the latch for 1.1 ns at ff_85C_1v32, and Cbottom is 4.5 um for the P1 to P2 gap. The phasegen bench now reads:

| Corner (`signoff sim ... phasegen`) | slot_ns | gap_ns | swap_gap_ns | rst_width_ns | vddl_dip_mv | state_errors |
|---|---|---|---|---|---|---|
| tt_27C_1v20 | 6.28 | 1.36 | 3.89 | 1.50 | 110 | 0 |
| ss_0C_1v08 | 9.04 | 1.92 | 5.59 | 2.15 | 75 | 0 |
| ff_85C_1v32 | 5.36 | 1.13 | 3.40 | 1.36 | 181 | 0 |
| ss_85C_1v08 (`benches/crossings.toml`) | 10.81 | 2.34 | 6.90 | 2.76 | 83 | 0 |

The dip stays large at ff, where the flip-flops switch fastest, but the supply is then 1.32 V and VDDL is back within 30 mV by the strobe. The smallest gap at ss_85C_1v08 is 2.34 ns, a little over the 1 to 2 ns that we aim for. The header passes 15 nA at ff_85C_1v32 in standby.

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

## Booster margin and full-scale settling on the extracted core (ota, loop, residue)

Symptom: the whole run of `signoff run signoff/ascycle.toml` on commit 297ed50, with the core on its extraction, read booster_phase_margin 48.9 to 52.1 deg against 60, and residue_error 1.46 mV (tt_27C_1v20), 30.8 mV (ss_0C_1v08) and 0.85 mV (ff_85C_1v32), where the schematic core had read 61.7 deg and 0.87 mV at tt_27C_1v20.

Cause: the loop bench at ss_0C_1v08 showed the two PMOS boosters (RGP1, RGP2) at 49 to 52 deg with crossings near 38 MHz; the NMOS boosters kept 68 deg. A waveform of the residue run at ss_0C_1v08 (every node saved, read every 5 ns of the full-scale step in C2) shows the large-signal part: while the output slews, FN falls from 0.92 V to 0.25 V, because the input pair steers more current into it than its fold source carries with the 50 uA output branches, the PMOS cascode turns off and its booster drives GPN from 0.44 V to 0.67 V. The differential output then overshoots to 0.450 V at 49 ns against 0.400 V and only settles after about 70 ns, so the 45 ns point reads 12.8 mV high and the down step 22 mV.

Attempt (booster compensation): the PMOS booster capacitors from 8 x 8 um to 15 x 15 um. The worst booster margin now reads 64.3 deg (ss_0C_1v08), 63.3 (tt_27C_1v20) and 64.8 (ff_85C_1v32) at crossings near 22 MHz, and the main margins are 74.7, 80.6 and 79.3 deg (`signoff sim signoff/ascycle.toml loop --corner C`). The residue error reads 22.4, 1.49 and 1.58 mV (`... residue --corner C`), so the settling is still missed. What is left needs a fold source that carries the whole tail current during slewing, or a clamp on the fold nodes, which conflicts with the full-scale gain that the 50 uA branches bought (V2); the row stays pending.

## Time step too small in the wakeup run at the slow corner (wakeup)

Symptom: in the clean-clone run of `.ci/run` on commit d5da98e the wakeup deck stopped at ss_0C_1v08 with "Timestep too small; time = 3.6004e-06, timestep = 2.5e-21: cause unrecorded", so wakeup and vcmi_settle had no value there. The converter, overload and power decks, on the same 2 ns step cap, ran through at every corner.

Cause, as far as it was found: a copy of the run folder stops at the same instant every time. With every node saved from 3.59 us, the last accepted steps are a 2 ns step onto the CLK breakpoint at 3.600 us and then 58, 115 and 230 ps; the next step fails down to 2.5e-21 s. At that instant only CLK (0.435 V, rising) and the clock gate's inner nodes move; CLKG, the logic bridges' inputs, STROBE and VDDL are still. The stop does not move with the Newton iteration limit (itl4 = 50 and 100 stop at the same time), so it is not a slow Newton solve; no single device was shown to be the cause.

Fix: the wakeup deck's step cap is 1 ns. The same copy then ran through and read wakeup_us 3.031 and vcmi_settle_mv 0.0675 (3.030 us with ngspice's lowered trtol of 1), at 1160 s of ngspice CPU against about 800 s for the 2 ns deck at tt_27C_1v20. In the clean-clone run of commit d27f959 the 1 ns deck ran through at all three corners and read wakeup_us 2.731, 3.031 and 2.631 (tt_27C_1v20, ss_0C_1v08, ff_85C_1v32), at 1069 to 1131 s of ngspice CPU each.

Later, for the CPU budget: the same 1 ns wakeup deck at ngspice's default tolerance (reltol = 1e-3, scratch copies of the run folders of commit d27f959) stopped at every corner with "cause unrecorded": at 2.3053 us (tt_27C_1v20), 2.2072 us (ss_0C_1v08) and 2.0044 us (ff_85C_1v32), that is 4.4 to 7.2 ns after a CLK edge, where the decision slot ends and the feedback pair closes. Up to the stop it cost about 60 s of CPU per simulated microsecond, against about 150 s at reltol = 1e-4, so these stops are what holds the whole-circuit decks at the tighter tolerance and the CI over its CPU budget. With every node saved from 1.99 us at ff_85C_1v32, the last accepted points show the slot's delay ramp in phasegen (ramp3) falling through 0.74 V at its tap inverter and the slot latch (MSLATCHP, MSLATCHN) starting to flip, with nothing else moving fast; at ss_0C_1v08 with reltol = 1e-4 the stop above came where the kit clock gate's latch switches. Both are regenerating latches driven by a slow edge, which is where the next trace starts.

A first try at the default tolerance, on scratch copies of the ff_85C_1v32 wakeup folder run to 2.6 us: gmin = 1e-10, rshunt = 1e9 and itl4 = 100 stopped at the same end of a slot (rshunt at an earlier one), while abstol = 1e-10 ran through. On the whole decks abstol = 1e-10 only moved the stops later: the wakeup deck stopped at 2.0055 us (tt_27C_1v20), 2.4069 us (ss_0C_1v08) and 3.2048 us (ff_85C_1v32), the converter deck at tt_27C_1v20 at 2.7051 us and the overload deck at ss_0C_1v08 at 1.4065 us, each 4.8 to 6.9 ns after a CLK edge. The decks stay at reltol = 1e-4.

## The whole-circuit decks at looser tolerances (converter, wakeup, overload, CPU budget)

Symptom: the CI needs about 300 CPU-minutes against 180, and the whole-circuit decks are most of it. Every looser setting tried stops with "Timestep too small". These runs were scratch copies of the run folders of commit 3d109c9 (its circuit is that of d27f959), each `ngspice -b` with `rusage all` and up to eight runs on the machine.

| Setting (reltol 1e-4, xtrtol 7, 1 ns cap unless named) | Deck | Stops (us) |
|---|---|---|
| reltol 3e-4 | wakeup tt / ss / ff | 2.405 / 4.308 / 1.804 |
| reltol 3e-4 | overload tt / ss / ff (2 ns cap) | 2.805 / 3.208 / 1.804 |
| reltol 3e-4 | converter tt (2 ns cap) | 0.305 |
| xtrtol 70 (time-step control ten times looser, Newton test unchanged) | wakeup tt / ss / ff | 0.274 / 2.207 / 3.704 |
| default reltol, vntol 1e-7 | wakeup tt / ss / ff | 2.905 / 0.275 / 2.704 |
| default reltol, abstol 1e-14 | wakeup tt / ss / ff | 2.005 / 2.207 / 2.904 |
| default reltol, sparse solver instead of KLU | wakeup tt / ss / ff | 2.805 / 0.308 / 1.805 |
| default reltol, plain capacitors for every cap_cmim | wakeup ff | 1.105 |
| default reltol | phasegen (logic as kit gates, no XSPICE) ss / ff | 0.2537 / 0.6045, "trouble with node vddl" |
| 5 ns step cap | residue tt | 0.061, "trouble with xwellp1" |
| 10 ns step cap | standby (EN low) tt / ss / ff | ran / 1.0868, "trouble with node vrefp" / ran |

The last step of every stop is the minimum step divided by eight (1.25e-21 s with the 1 ns cap, 2.5e-21 s with 2 ns), so it is the Newton iteration that fails at the minimum step, after a cascade of failures from a step of 0.3 to 0.6 ns. The last accepted points always show a logic edge under way: FBEN and SLOT at the end of the decision slot, at the enable the header's LOW node, the clock gate and VDDL ramping while DP and DN cross the logic bridges' input thresholds, and in the standby deck the bias block's power-on reset flipping (PORB from 3 to 138 mV in one 7.6 ns step). The node that a message names is the one that failed at the minimum step, not where the cascade began: the standby stop names vrefp with 100 nF or 1 nF on the reference pins alike. The tolerance sets where the steps fall, so the stops move from run to run with any change, which is why earlier single trials seemed to pass. Gear of first order (maxord = 1) ran the wakeup deck at ff_85C_1v32 through 2.6 us at the default tolerance, but with 25,642 time points and 90,811 iterations against 18,535 and 68,165 at reltol = 1e-4, so it costs more. A shunt capacitance on every node (cshunt 1e-15) let one early stop pass and not another.

Cause, shown on the installed ngspice 45 (scratch runs of 2026-12-24 on copies of run folders from a build whose
phasegen still had Crstoff = 6.5 um, the circuit before commit 3e8121e). A library preloaded into ngspice that traps the first
invalid floating-point operation (a debugging aid in scratch, not part of the project) stopped the failing runs
inside PSP's evaluation (psp103.osdi) for ordinary logic transistors: the P2_B driver of phasegen in the
wakeup deck at ff_85C_1v32 (a copy run to 0.35 us, stop at 0.3048 us, default tolerance) and
a gate of the A-pair selection in the phasegen deck at ss_0C_1v08 (stop at 0.2537 us). At that moment in the phasegen run the
solution vector that ngspice hands to the model held VDDL at 700 kV. A trace of every Newton iteration of the
failing step (gdb on PSP's evaluation, reading the solution vector of each call) shows how it comes about.
In the wakeup deck the step from 304.81 to 305.69 ns (0.88 ns, ENL and the first drivers switching) starts
from a sane solution; in its second iteration the drivers' internal nodes overshoot to 2 to 4 V, and then for
about 60 iterations Newton wanders among logic states (OPEN, FBEN, SLOT and the latches at tens, then
thousands of volts) until the values overflow and turn into NaN. In the phasegen deck the wandering starts in
the clock gate's latch (the node between two stacked nMOS at -47 V in the third iteration) while VDDL rises
through 0.56 V in a 1 ns step. Three things of the tool make this fatal: ngspice allows every time point
100 Newton iterations whatever itl4 says (a floor in its Newton loop, which is why itl4 = 100 changed
nothing); PSP, compiled through OSDI, limits no voltage between iterations, unlike the built-in MOS models;
and ngspice has no predictor, so after a failed step the models are evaluated again at the last iterate (the
OSDI loader reads ngspice's previous solution vector directly). Every retry at an eighth of the step starts
from the NaN, and the step shrinks to the minimum. The runs at reltol = 1e-4 pass because their steps across
the edges are a few tens of picoseconds, where Newton does not wander.

The cost is the PSP evaluation. A profile of the wakeup deck (perf, 0.6 us at ff_85C_1v32) put 54% of the time in PSP's evaluation, 6% in its Jacobian load and 10% in the maths library, and the matrix load is 90% of ngspice's time. The whole-circuit decks hold 709 PSP devices (phasegen 396, MDAC core 147, the logic's output buffers 64, comparators 50, bias 35), about 4.5 ms per Newton iteration, and the phasegen deck 2365, of which 1856 are the logic as kit gates. At reltol = 1e-4 the wakeup deck needs about 26,000 iterations per simulated microsecond against about 15,000 at the default, and the budget needs about 10,000 on a quiet machine and fewer under a full CI load.

Attempt (step windows): since every stop begins with a long step across a logic edge, the decks held the step short only there. A bench include (`benches/edges.spice`, removed again in commit 2eefa48) placed a breakpoint every 0.25 ns through the first 12 ns (later 20 ns) of each clock cycle and across the enable edge (sources that drive only their own resistors), and the converter, wakeup and overload decks ran at ngspice's default tolerance with it. In scratch copies of the run folders of commit 3d109c9, with up to eight runs on the machine, the wakeup deck ran through at all three corners in 565, 549 and 579 s (tt, ss, ff) with 17,000 Newton iterations per simulated microsecond against 26,000, and read wakeup_us 2.731, 3.031 and 2.631 and vcmi_settle_mv 0.044, 0.074 and 0.051. The overload deck ran at ss_0C_1v08 and ff_85C_1v32 in 490 and 474 s and read error_lsb 10 and 11, as before. The converter at tt_27C_1v20 took 1211 s and read code_error_lsb 0.533 (doc/benches.md compares its codes with the old setting). The power deck, whose logic is kit gates, stopped 0.5 ns after the falling clock edge at 1.25 us with the same windows, and ran through with a second window after the falling edge (879 s, 0.602 mW against 0.601).

Once Crstoff grew to 9.5 um (over-range recovery, attempt 4), RST ends and the new pair closes up to 16 ns after the clock edge at ss_0C_1v08. The clean-clone CI run of commit 3e8121e, which was stopped part way, then saw the converter, wakeup and overload decks stop at ss_0C_1v08 at 0.614 us, 14 ns after a clock edge and past the 12 ns window, and the power deck with its falling-edge window stop at 0.798 us at tt_27C_1v20 ("trouble with node vrefp"). With windows over the first 20 ns of each cycle and the power deck back at reltol = 1e-4, the next clean-clone CI run (commit 351e318, also stopped part way) saw the converter deck stop at ss_0C_1v08 at 3.458 us and the wakeup deck at tt_27C_1v20 at 4.955 us, 8 and 5 ns after a falling clock edge, where CLKG falls and phasegen's delay chain recharges stage by stage. So every stretch in which the logic switches needs its window, after the falling edge too, and such a deck has not been run yet.

Attempt (windows after both edges, 2026-12-24). Since the poisoned retry cannot be undone in the deck, the
steps across the edges have to be short from the start. The scratch runs were `ngspice -b` with `rusage all`,
up to eight at once, on copies of run folders. The first ones, by mistake, came from a build whose phasegen
still had Crstoff = 6.5 um (the circuit before commit 3e8121e); the rest, named below, from commit 036e52a,
whose run folders match those of the CI run of aaaebad file by file. In the first set, the point density at
reltol = 1e-4 (converter, 2.4 to 3.6 us) shows where the circuit switches: 0 to 16 ns after the rising clock
edge and 0 to 8 ns after the falling one at ss_0C_1v08, 0 to 10 and 0 to 4 ns at ff_85C_1v32; the rest of the
cycle runs at the 2 ns cap. PORB rises at 0.66, 0.80 and 1.09 us (ff, tt, ss). In the same set, steps capped
at 0.25 ns everywhere (tmax, no breakpoints) still stopped: the converter at tt_27C_1v20 at 4.606 us and at
ss_0C_1v08 at 9.208 us, the power deck at 1.2015 us, 1.6 to 8 ns after rising edges. The trapezoidal method
stopped all eight runs tried within 0.25 to 4.8 us. Eight copies of the wakeup deck run side by side took 116
to 132 s of CPU each against 127 s for one alone, so a full machine does not inflate the CPU time. On the
circuit of 036e52a: `benches/edges.py` now writes windows with a
breakpoint every 0.5 or 0.25 ns through 0 to 20 ns after each rising edge and 0 to 10 ns after each falling
edge (following the duty parameter), from 268 to 320 ns across the enable edge and from 0.6 to 1.15 us across
the power-on reset, and a second file for the phasegen deck, whose clock is 99.5 ns later. After each
breakpoint ngspice restarts the step at a tenth of the gap. With 0.5 ns, three of thirteen runs stopped inside
the windows (converter tt at 5.006 us, 5.7 ns after a rising edge; power tt at 1.101 us; phasegen ff at
0.651 us, 1.2 ns after a falling edge). With 0.25 ns all thirteen ran through, and so had eight runs of the
first set:

| Deck (scratch, 0.25 ns windows, default tolerance) | CPU tt / ss / ff (s) | CI run of aaaebad, reltol 1e-4 (s) | Figures against that CI run |
|---|---|---|---|
| converter | 1607 / 1549 / 1571 | 2190 / 2231 / 2128 | code_error_lsb 0.733 / 0.600 / 0.870 against 0.733 / 0.600 / 0.993: one code 1 LSB apart at ss (481 against 480) and at ff (38 against 39), the rest equal |
| wakeup | 657 / 672 / 659 | 891 / 913 / 878 | wakeup_us equal (2.731 / 3.031 / 2.631); vcmi_settle_mv 0.049 / 0.084 / 0.057 against 0.048 / 0.081 / 0.057 |
| overload | 637 / 614 / 641 | 786 / 797 / 814 | error_lsb 2 / 3 / 2, every code equal |
| phasegen | 417 / 393 / 385 | 524 / 576 / 548 | slot_ns 6.279 / 9.071 / 5.357 against 6.278 / 9.042 / 5.362, gap_ns 1.367 / 1.932 / 1.133 against 1.358 / 1.924 / 1.128, state_errors 0 |
| power | 1139 | 1302 | power_mw 0.6026 against 0.6023 |

Fix: commit 48e9fb4 runs the converter, wakeup, overload, power and phasegen decks at the default tolerance
with the 0.25 ns windows (benches/edges.py writes them; a short test checks that the committed files are its
output and that the windows cover both edges for a duty of 0.3, 0.5 and 0.7). The scratch runs saved a fifth
to three tenths; the clean-clone CI run of 48e9fb4 ran every deck through with the figures of the scratch runs and took 232
CPU-minutes against 265 for aaaebad, a sixth off the converter and wakeup decks and nothing off the power deck
(doc/benches.md). That is not the half that the default tolerance alone would give, because the windows
themselves cost time points. The `duty` and `crossings` targets were not run with the windows. The
standby deck keeps reltol = 1e-4 and its 1 ns cap: with a 10 ns cap it read the same current at tt_27C_1v20
(0.124973 against 0.124987 uA) at 46 s against 122 s of CPU, but stopped at ss_0C_1v08 where the bias block's
power-on reset flips. The residue deck was not changed. The CPU budget is still missed (doc/benches.md).

## Model two codes off the transistors with the array's ratio from its schematic (model, cap_ratio)

Symptom: at tt_27C_1v20 the transistor converter (the converter deck of commit 86a7540, 16 inputs) read codes
0 to 2 LSB above those of an ideal stage, growing with the input: a gain error of +0.197% and an offset of
+0.78 LSB in the endpoint fit. The model with Cs/Cf from the charge-transfer run of the `mdac` leaf (1.0000 at
every side) was as far off, 2 LSB at the top input, against the row's 1 LSB.

Cause: in the model a ratio below 1 raises the converter's gain, by 0.18% at 0.995 and 0.35% at 0.99, so the
transistors behave as if Cs/Cf were near 0.995. The leaf has no switches and no wiring, while the summing node
of the extracted core sees every bottom-plate net through them. Two first measurements on the core were
wrong, each in a way that showed in its charges. Stepping VREFP with the DAC switch closed read 1.028, because
the reference wiring itself couples to the summing node, and in the converter VREFP never moves. Stepping
OUTP through the tracking switch, less a run with both switches open, read 0.956, because with both switches
open the output still reaches the summing node through the off switches and the floating bottom plates
(2.9 fF), which a driven plate blocks.

Fix: cap_ratio steps each node as the amplify phase does, on the extracted core with the OTA off and the
summing nodes held by sources. With Cs on the references and Cf on the outputs, VREFP, VREFN, OUTP and OUTN step
0.1 V in turn. A second run with Cs held on the outputs takes out the share of the reference wiring (1.7 and
2.1 fF). At tt_27C_1v20 it reads 0.9940, 0.9947, 0.9945 and 0.9955, and the converter command bench then read
agreement_lsb = 1 (`signoff sim signoff/ascycle.toml converter --corner tt_27C_1v20` on commit 86a7540, whose
block runs came at the end of the run and read this deck, committed in 420b857). The offset of +0.78 LSB is not modelled: the OTA's offset run is on its schematic, which is symmetric.

## Comparator noise from a latch at its operating point (noise)

Symptom: the first estimate of the comparator's input-referred noise read 18.7 mV to 1 GHz.

Cause: with CLK high and the latch outputs shorted at DC, the operating point has both integrating nodes at
16 mV, so the input pair sits deep in triode with a gain of 0.016 to the output, and the latch's own noise,
referred back through that gain, dominates.

Fix: the integrating nodes are pinned at mid-rail through 1e9 H, as at the instant of decision, which puts the
pair in saturation. The estimate reads 232 uV at tt_27C_1v20.

## Probes into the extracted core in a command bench (noise, model)

Symptom: the noise deck inside the model's block runs read 106.9 uV in transfer against 159.4 uV from
`signoff sim` on the same corner.

Cause: the deck holds the CMFB control through xcore.xota.ctrl. Magic's flat extraction names that net
xota_ctrl, and signoff renames such probes in the decks it runs, but a command bench includes the netlist
itself, so the inductor hung on a new, unconnected node and the CMFB control was left to its own leakage.

Fix: `model/blocks.py` renames a probe x1.x2.net to x1.x2_net wherever the netlist's cell of x1 has such a
net (tests/test_model.py). The deck then read 160.7 uV in a mismatch sample.

## Model ramps that missed an end code (model_mc)

Symptom: two of three mismatch samples at tt_27C_1v20 stopped with "the ramp does not reach both end codes
(codes 0 to 1018)".

Cause: the OTA offset of a sample shifts the transfer curve by a few LSB, and the linearity ramp ended 2 LSB
past the full scale.

Fix: the ramp runs 64 LSB past both ends. The model saturates there as the logic does (every decision +1 or
-1), so the end codes are reached whatever the offset.

## DNL and SNDR lost to the drawn core's ratio (mdac, layout, rows dnl and sndr)

Symptom: in the clean-clone run of commit 0ae949e the model read a DNL of up to 0.789, 0.824 and 0.949 LSB
(tt, ss, ff, worst of 30 mismatch samples), an INL of up to 1.30 LSB, and an SNDR down to 55.96 dB at tt and
55.04 dB at ff against 56 dB. At tt the mismatch runs of the `mdac` leaf had read 0.14 LSB.

Cause: the extracted core's Cs/Cf sits near 0.995 at every corner (cap_ratio in that run: 0.9940 to 0.9955 at
tt, 0.9949 to 0.9968 at ss, 0.9941 to 0.9950 at ff), so every amplify cycle has a radix below 2 and the major
transitions open by about 0.6 LSB before mismatch. Magic's extraction shows where much of it comes from:
each top plate couples 4.35 fF to the Cf bottom-plate track and 3.69 fF to the Cs track beside the column.
The model with the ratios of that run multiplied by 1.004 read 0.50 LSB of DNL and 56.18 dB at ff, by 1.0055
0.40 LSB and 56.24 dB, by 1.007 0.51 LSB and 56.12 dB; the OTA noise and the transfer cycle set the rest of
the SNDR (doc/design_review.rst).

Fix: the Cs units are drawn 9.09 um square against 9.07 um for Cf (0.44% more area), in the layout script
and in the schematic. DRC and LVS pass (`signoff run signoff/mdac_core.toml` on a copy). On the new extraction
cap_ratio reads 0.9984, 0.9990, 0.9988 and 0.9998 at tt_27C_1v20, and model_mc read a DNL of at most 0.328 LSB,
an INL of at most 0.373 LSB and an SNDR of at least 57.21 dB over 30 samples
(`signoff sim signoff/ascycle.toml model_mc --corner tt_27C_1v20 --samples 30`).

## OTA benches railed in mismatch samples at the slow corner (model_mc)

Symptom: in the same clean-clone run, 8 of the 90 model_mc samples stopped in the ota_model deck, 7 of them at
ss_0C_1v08, with "Timestep too small" at the first step of the transient or "Transient op failed".

Cause: the deck's operating point is held by DC servos behind 1e9 H (the differential output and the CMFB
control). In samples 6 and 27 at ss_0C_1v08 the AC runs before the transient already read an open-loop gain of
18.6 and 17.2 dB, so the operating point had found a railed OTA, and in the others the transient's first step
failed from a barely converged one. Tighter tolerance, gshunt, other integration orders and node sets each
mended some samples and broke others, and one gave two different slew rates (0.015 and 0.030 V/ns) for one
sample, so the servos admit more than one solution there.

Fix: a mismatch sample runs ota_model and noise on the corner's models without mismatch. Mismatch moves the
OTA's gain, speed and noise far less than the codes can see; the sample's own mismatch still reaches the
model through the array ratio, the comparator trip points and the OTA offset, whose deck held in every sample.
The servoed fixture itself is not mended, and the ota bench (row ota_gain_fs) uses it at the three corners
without mismatch, where it holds.

## Model two codes off at the fast corner (converter, row model_agreement)

Symptom: in the clean-clone run of commit 0ae949e, agreement_lsb read 1, 1 and 2 (tt, ss, ff). At ff the
model's codes ran one below the transistors' for 14 of the 16 inputs and two below at +0.36994 V.

Cause: the transistors carry an offset of +0.78 LSB at tt and ff (+0.28 at ss) that the model's block runs do
not see: the OTA's offset run on its schematic reads 0, and the extracted core held in transfer and amplify
reads under a nanovolt across its summing nodes, so the offset comes from the switches' charge in the
converter's own sequence. On top of it the two gains differed by about 0.2% at ff, where the core's Cs/Cf of
0.994 set a converter gain error of +0.20%.

Fix: with the Cs units resized (the note on the drawn core's ratio above) the converter's gain error is under
0.1% at every corner, and the clean-clone run of commit 5c35470 read agreement_lsb = 1 at all three. The offset
is still not modelled, so the model's codes run one LSB low for most inputs.

## Switch wells below their terminals (switches, V19)

Symptom: every switch unit had its PMOS well on terminal A, and B could rise above it whenever the switch was off. A run of `signoff sim signoff/ascycle.toml overload --corner tt_27C_1v20` on the extracted core, with every switch terminal net saved, showed it in normal operation: in the first 0 V conversion BSN reached 0.609 V at 1206.3 ns while the well of xbdpn sat on VREFN at 0.350 V, 0.26 V of forward bias, and ASN stood 0.25 V above the VREFN well of xadpn at 2006.3 ns. Over-range made it worse. In the +0.45 V conversion the OTA railed (OUTN at -0.016 V) and ASP reached 1.165 V at 3502.2 ns, 0.81 V above the well of xadnp (VREFN), 0.61 V above that of xainsp (VINP) and 0.42 V above that of xadpp (VREFP). The worst of the run was 0.845 V at 5511.6 ns in the -0.45 V conversion, where BSN stood above BSP, which carried the well of xbdz.

Cause: a well on A is safe only where A is the highest terminal whenever the switch is off. For the DAC switches A is one reference while the plate swings to the other, for the input switches the plate follows the OTA output through the tracking phase, and for the short switches A is simply the other plate. With the well on A, a forward-biased junction clamps the plate and injects into the substrate.

Attempt 1: the well of every switch on VDD, and the cell with a VDD port. With that well the PMOS body effect returns, so the unit was resized from the on-resistance sweep first. In the switch_ron circuit at ss_0C_1v08 (10 mV steps from 0.2 to 0.9 V), the former 8u/16u unit read 5.3 kohm at worst with its well on VDD, against 2.29 kohm with it on A. At a total width of 64 um the worst case was 2.32 kohm for 16u/48u, 2.05 kohm for 26u/38u and 2.05 kohm for 32u/32u, so the unit is now an NMOS and a PMOS of 32u/0.13u in 16 fingers each, and signal switches stay two units in parallel. `signoff sim signoff/ascycle.toml switch_ron --corner C --schematic` reads ron_max 229 ohm (tt_27C_1v20), 1856 ohm at 0.55 V (ss_0C_1v08) and 90 ohm (ff_85C_1v32), against 397, 2046 and 162 ohm for the former unit, so a sw2 is about 0.93 kohm at the slow corner. In the layout the unit is 9.68 um wide with a well tie rail along its top, and both switch rows reach the OTA's VDD spine through a VDD line of the side bus. The PMOS sits 0.7 um higher than before, because the nBuLay under a VDD well must stay 1.0 um from N+ diffusion of another net (NBL.e), which the NMOS became once the well left terminal A. The well diodes on OUTP and OUTN are gone from the benches, since no well sits on a signal now. The overload bench prints well_forward_v, the highest switch terminal above VDD over the run, for the switch_well row. It reads 0.033 V at 3710.7 ns (in the +0.45 V conversion) at tt_27C_1v20 on the extracted core, with codes 512, 1023, 514, 0 and 510 (error_lsb 2, as before with 513, 1023, 514, 0 and 515). `signoff run signoff/mdac_core.toml` passes DRC and LVS, still catches cap_top_open, and core_loop reads 82.83, 84.09 and 82.58 deg (tt, ss, ff).

What it costs: every terminal of a unit carries about 2.5 times the capacitance of the former unit (35 fF against 14 fF for an off unit at tt_27C_1v20), on the summing nodes and on the OTA output. With the OTA outputs left open and pair A amplifying while pair B tracks, OUTP sees 2.43 pF in the schematic core at tt_27C_1v20, against 1.75 pF with the former cell (plus 0.09 pF of its output wells). In the loop bench on the schematic the 0 V crossings fall from 84.2 to 51.7 MHz in transfer and from 45.2 to 30.8 MHz in amplify at tt_27C_1v20, and from 104.8 to 61.1 MHz and 46.5 to 33.1 MHz at ss_0C_1v08, while the margins hold (dm 79.9, cm 75.5 and booster 63.5 deg at tt_27C_1v20 over 0 and +-0.4 V). On the extracted core at tt_27C_1v20 they fall from 61.1 to 39.5 MHz and from 34.2 to 24.0 MHz, with dm 79.7, cm 76.9 and booster 63.0 deg. Scratch copies split the loss about evenly between the switches on the summing-node side and the rest (67.3 and 63.1 MHz in transfer with only one group enlarged). The residue bench at tt_27C_1v20 on the schematic reads 2.44 mV against 2.00 mV with the former cell on the same deck: the full-scale step slews at 47.8 mV/ns against 63.8 mV/ns between -0.2 and +0.2 V and peaks at 24.6 ns instead of 18.9 ns after closing, and both read 401.8 mV at 90 ns. A smaller unit does not pay: the former 8u/16u unit with its well on VDD keeps the crossings at tt_27C_1v20 (89.4 and 47.5 MHz) but leaves the transfer loop at ss_0C_1v08 with 52.8 deg. The DAC switches conduct only at 0.35 V and 0.75 V, where an 8u/16u unit with its well on VDD reads 464 and 528 ohm at ss_0C_1v08, so a second cell for them would take about 0.09 pF off the output load in the tracking state. The transfer loop at ss_0C_1v08 loses that margin because the summing switches, which sit in the loop at VCMI (mid-rail), get the body effect of a VDD well.

Fix: the cell is the former 8u/16u unit with its well on a port of its own (W). The top-plate, summing and reset switches have W on VCMI: their terminals stay within about 0.15 V of VCMI even after an over-range cycle, they keep the 2.06 kohm of a well on the source side at ss_0C_1v08, and no well hangs on a summing node. Every other switch has W on VDD. The feedback switches, which sit in the loop with terminals anywhere from 0.35 to 0.75 V, are four units (sw4, about 1.2 kohm at 0.55 V at ss_0C_1v08), and the dummy clear is two. In the layout both switch rows end with their VCMI instances on a rail of their own, tied to the A terminal of the top-plate and reset switches, and the VDD rail crosses over them on Metal5 to the side bus. On the extracted core at tt_27C_1v20 the loop bench reads the 0 V crossings at 57.2 MHz (transfer) and 30.9 MHz (amplify), against 39.5 and 24.0 MHz with attempt 1 and 61.1 and 34.2 MHz with the former cell, and the core is 132,300 um2 (150,391 with attempt 1). The OTA fixture carries the same switch loads as the core.

With that fix the overload bench also judges the VCMI wells (the highest top plate or summing node over VCMI), and `signoff sim signoff/ascycle.toml overload --corner tt_27C_1v20` on the extracted core read well_forward_v 0.367 V against 0.2 V, with codes 512, 1023, 510, 0 and 516. The instant and the node are not traced yet (the run saves no waveform); a floating top plate kicked by its bottom plates before its top-plate switch closes after a railed cycle would do it. The switch_well row stays in signoff/pending with that figure. In the clean-clone run of commit 7f0348b it read 0.366, 0.337 and 0.426 V (tt, ss, ff), and overload_recovery read 4, 2 and 13 LSB, the 0 V codes after the over-range inputs being 510 and 516 at tt_27C_1v20 and 499 and 525 at ff_85C_1v32, against 512 first. The error grows with temperature as the forward bias does, and it has the sign of charge lost from the high side, so we take those junctions as its likely cause; this is not shown in a waveform yet. The next step is to trace the node, and then either the VDD well for these switches too, with more units for their on-resistance at VCMI, or a top-plate switch that closes before the plates are driven.

The loop bench also lost operating points at ss_0C_1v08: on the schematic the first one (the booster-break calibration, with every switch off) failed, so every booster margin read 0, and on the extracted core the slot state failed. In both, plates that no closed switch reaches float, and with the wells on VDD only junction leakage sets them (the earlier note on the decision-slot operating point). The same deck with the former extracted core already failed the calibration point at tt_27C_1v20. A scratch copy with 1 Gohm from each plate and top plate to VCMI converged in every state at ss_0C_1v08 on both netlists, with dm 70.39, cm 70.28 and booster 64.51 deg on the schematic (70.39 deg dm without the resistors) and 73.99, 70.95 and 63.86 deg on the extraction.

## Fold node collapsing in a full-scale step (ota, residue, V15)

Symptom: in the clean-clone run of commit 5c35470 the residue error read 1.89, 26.8 and 1.69 mV (tt, ss, ff) on the extracted core and vcmi_step 22.9, 24.2 and 17.1 mV. A residue run of commit 31a8d96 at tt_27C_1v20 on the schematic (`signoff sim signoff/ascycle.toml residue --corner tt_27C_1v20 --schematic`, with the fold nodes and booster outputs saved in a scratch copy) showed FN falling from 1.02 V to 0.381 V in the C2 step and BPN swinging from 0.547 to 0.796 V, with the output 13.4 mV over its final value 25 ns after the pair closed. A scratch deck of the OTA fixture with a -0.4 V to +0.4 V step in the amplify state read FN at 0.227 V and an error of 3.07 mV at 45 ns against the value at 90 ns at ss_0C_1v08.

Cause: the operating point of that OTA (scratch op on the fixture) has a tail of 185 uA and fold sources of 141 uA at tt_27C_1v20, so a fold source carries 0.76 of the tail, and 0.73, 0.80 and 0.71 at ss_0C_1v08, ff_85C_1v32 and ss_85C_1v08_bcs. In the step the input pair steers the whole tail into one fold node, which its source cannot feed, so the node falls until the PMOS cascode turns off and its booster rails.

Attempt 1: the tail cut to 12 units of MB0 (about 125 uA), the input pair at 96u/0.5u, fold sources of 224u and output branches of about 100 uA, with the stack widened for the same saturation voltages and the sinks at L = 2 um for gain. The scratch ac runs on the fixture read a0_fs_db 82.1 dB at tt but the common-mode crossing of the loop bench fell from 25 to 8.4 MHz, because the 300u/2u sinks put about 8 pF on CTRL behind the 150 fF sense capacitors, and the residue bench read sum_cm_error_mv 48.7 mV at tt_27C_1v20.

Attempt 2: sinks back at L = 1 um (150u), which returned the crossing to 26 MHz, but sum_cm still read 46 mV. The sink replica MSR had been scaled with the sink width instead of the sink current density, so SREF no longer matched CTRL and the SC CMFB put the output common mode about 45 mV low (the fixture's DC servo on CTRL hides this, the residue bench does not).

Fix: tail 136.8u/2u (12 x MB0, 127 uA at tt_27C_1v20), input pair 128u/0.35u at a gm/ID of 27 at tt and 30 at ss, fold sources 240u/1u (15 x MB2, 176 uA), PMOS cascodes 192u/0.3u, NMOS cascodes 160u/0.65u, sinks 150u/1u at about 112 uA, MSR 15.2u/1u for the same density, and the booster mirrors (MAM, MAO, MBM, MBO) at L = 2 um for the gain that the larger branch current costs. In the scratch op the fold source carries 1.39, 1.33, 1.45 and 1.28 times the tail at tt_27C_1v20, ss_0C_1v08, ff_85C_1v32 and ss_85C_1v08_bcs, the dc gain at +0.4 V reads 79.6, 80.0, 76.0 and 74.3 dB and the GBW 107, 105, 92 and 104 MHz. In the same fixture step FN falls only to 0.964 V (tt) and 0.861 V (ss), and the error at 45 ns is 0.04 and 0.11 mV. On the extracted core at tt_27C_1v20 (`signoff sim signoff/ascycle.toml residue --corner tt_27C_1v20`) the residue bench reads fold_min_v 0.970 V, booster_swing_mv 57 and booster_rail_mv 434, and the output reads the same at 45 ns and 90 ns. The OTA draws 467 uA against 397 uA in the ota bench at tt_27C_1v20, and its output noise on the extracted core rose from 159.3 to 163.2 uV in transfer and from 218.3 to 226.5 uV in amplify (`... noise --corner tt_27C_1v20`, before on commit 31a8d96).

## Residue error left once the step settles (residue, V15)

Symptom: with the OTA of V15 and the switches of V19, the clean-clone run of commit 7f0348b read residue_error 1.36, 0.76 and 1.38 mV (tt, ss, ff) on the extracted core, against 1.89, 26.8 and 1.69 mV before. At tt_27C_1v20 the output reads the same 45 ns and 90 ns after the pair closes (0.4012 and 0.4012 V for +0.4 V, where the pins ask for 0.3998 V, and -0.4006 V for -0.4 V), so this is no longer settling: it is a static error of about +0.3 mV plus 0.27% of the output.

Cause, as far as traced: the capacitor ratio of pair A reads 0.9992 and 1.0008 (cap_ratio bench, tt_27C_1v20, extracted core), which accounts for none of it, and the finite gain for about 0.1 mV. A run of the residue bench with the CMFB and plate nodes saved (a scratch copy, `signoff sim ... residue --corner tt_27C_1v20` on the core before the sense capacitors moved) showed the output common mode at 0.525 V with the output at -0.4 V and 0.507 V at +0.4 V, against 0.550 V for VCM, while CTRL moved by under 1 mV. CTRL took 17.5 fF from OUTP and 2.2 fF from OUTN in the extraction against about 150 fF of each sense capacitor, so the sensed common mode carried part of the differential output. The summing nodes follow the output common mode through Cf, and their parasitics differ between the two sides (SUMP 95 fF, SUMN 105 fF in the extraction, to VCMI, the references and the tail), so a common-mode shift that changes sign with the output leaves a differential charge. Moving the sense capacitors to the middle of their row (doc/layout.md) took sum_cm from 20.9 to 13.7 mV and the residue error from 1.47 to 1.36 mV at tt_27C_1v20; the rest is not traced to a node yet. The row stays in signoff/pending with these figures.

## Time step too small in the OTA fixture's step (ota, ota_model)

Symptom: once the fixture's summing and top-plate switches had their wells on VCMI, the full-scale step of the ota bench stopped at 15.6 ns with "Timestep too small ... trouble with node en" at tt_27C_1v20, and in the clean-clone run of commit 7f0348b the same step of ota_model stopped at tt_27C_1v20 and ff_85C_1v32, which voided the converter bench and model_mc at those corners. The run was steady up to the stop (VCMI and the outputs within 0.1 mV of their operating point in a copy stopped at 15.5 ns).

Cause: not traced to a device. The same deck with those wells on VDD, or on a copy of VCMI from a behavioural source, still stopped with the sparse solver; with the KLU solver, or with trapezoidal integration, it ran.

Fix: both decks run their transient on KLU (their ac analyses stay on the sparse solver, for the reason in the note on the loop bench). The ota bench then read settle_error_mv 0.107 and slew_ns 11.08 at tt_27C_1v20, and ota_model ran at tt_27C_1v20 and ff_85C_1v32 (`signoff sim signoff/ascycle.toml ota_model --corner C`).

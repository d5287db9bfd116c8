# Behavioural model

The model in `model/stage.py` follows one differential voltage through the ten cycles of a conversion, with
numpy arrays, so a 4096-point sine or a ramp of a quarter of a million points converts in well under a second.
It carries what the transistor benches cannot afford: linearity over every code, and the spectrum of a long
sine, both over mismatch samples.

## Equations

C0 is the transfer. Pair A has sampled the input x on Cs and Cf, together with the kT/C noise of that
sample, and closes around the OTA with both capacitors:

    v0 = (x + n_s + Vos / beta_t) / (1 + 1 / (A(v0) beta_t)) + n_t

Each of C1 to C9 compares the previous output with the trip points, then flips Cf of the pair that tracked it
around the OTA and puts D vref on its Cs (pair B in odd cycles, pair A in even ones):

    D = +1 if v + n_c > V_hi, -1 if v + n_c < V_lo, else 0
    v_ideal = (1 + r) v - r D vref + Vos / beta_a
    v' = settle(v, v_ideal / (1 + 1 / (A(v_ideal) beta_a))) + n_a

A(v) moves in dB from the OTA's gain at 0 V to its gain at full-scale output, with the square of v / vref.
`settle` slews at SR while the error is larger than SR tau, then closes the rest with the time constant tau
for what is left of the amplify time. The tenth decision is taken on the output of C9, and the decisions go
through the same correction as the logic (`model/correction.py`).

| Symbol | Meaning | Taken from |
|---|---|---|
| r | Cs/Cf of each pair, mean of the two sides | `cap_ratio`: charge through the core's own switches from each bottom-plate node to a held summing node, so the wiring of the extracted core counts. It leaves out the static residue error of the transistor stage (row residue_error). |
| A, A(vref) | OTA open-loop gain at 0 V and at +-0.4 V output | `ota_model`: the OTA with the switch and capacitor loads of the MDAC states |
| beta_a, beta_t | feedback factors in amplify and in transfer | `ota_model`: the loop gain by Tian's method at 1 kHz, over A |
| tau | closed-loop time constant in amplify | `ota_model`: 1 / (2 pi f_u) of that loop gain |
| SR | slew rate | `ota_model`: 20% to 80% of a full-scale step in amplify |
| V_hi, V_lo | comparator trip points | `comparator_trip`: bisection with one strobe a trial |
| Vos | OTA input offset | `ota_offset`: the OTA in unity feedback |
| n_s | kT/C of each sample, 2kT/C on Cs + Cf of a side | computed from the measured Cf and r |
| n_t, n_a | OTA and switch noise at the output in transfer and amplify, each with the kT/C of the pair that samples it | `noise`: .noise of the held states, an estimate |
| n_c | comparator noise | `noise`: .noise of a strobed comparator held at its balance point, to 1 GHz, an estimate |
| amplify time | 90 ns | about the clock period less the decision slot and its gaps (the slot reads 5.4 to 9.1 ns over the corners, row phasegen_slot) |

The amplify time is the one parameter that is not simulated in the block runs. At tau of 4 ns, 90 ns is more
than twenty time constants, so the code does not depend on it.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so every noise term is an
estimate. n_t and n_a are the output noise of the MDAC core held in the transfer and amplify states, from
1 kHz to 10 GHz. The comparator has no operating point while it decides, so the noise bench holds a strobed
comparator at its balance point (both integrating nodes pinned at mid-rail and the latch outputs shorted at DC
through 1e9 H) and takes its input-referred noise to 1 GHz. The comparator's noise and offset move only the
decisions, which the redundancy absorbs as long as they stay well inside vref/4.

The transistor converter run has no noise, so the model meets it without noise (`Stage.noiseless`).

## Where it runs

| Bench or command | Block runs | Model figures |
|---|---|---|
| converter (every corner) | the five decks above on the cells of that corner, the MDAC core extracted | agreement_lsb: the worst distance between the model's codes and the transistors' codes for the same 16 inputs, each taken as its settled value before its sampling edge |
| model_mc (30 samples a corner) | the same decks; cap_ratio, comparator_trip and ota_offset with the sample's mismatch, ota_model and noise on the corner's models without it (their servoed operating points railed in some samples at ss_0C_1v08, doc/failures.md) | dnl_lsb, inl_lsb from the transition levels of a ramp of 256 points an LSB without noise; offset_lsb, gain_error_pct; sndr_db of a -1 dBFS sine in bin 2047 of a 4096-point coherent record, with noise drawn from the sample's seed |
| `make model-check` | the same decks on the schematics at tt_27C_1v20, outside signoff | the model_mc figures; exits 1 when DNL or SNDR misses the specification (the planted fault cs_unit_on_cf) |

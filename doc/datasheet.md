# ascycle datasheet

ascycle is a 10-bit, 1 MS/s cyclic ADC for the power-pulsed very-front-end chip of a silicon-tungsten
electromagnetic calorimeter, on IHP SG13G2 sg13_lv devices. It runs from one supply of 1.08 to 1.32 V between
0 and 85 C. One 1.5-bit flip-around stage with two alternating capacitor pairs is used for ten cycles of a
10 MHz clock per conversion, so a single OTA does the work of a whole pipeline, and every bias is off while EN
is low. Full scale is 0.8 V peak to peak differential from a reference of 0.4 V, so 1 LSB is 0.78 mV. Offset
and gain are untrimmed.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | analog and logic supply |
| VINP, VINN | input | VCM +/- 0.2 V | differential input, full scale +/-0.4 V |
| VREFP, VREFN | input | VCM +/- 0.2 V | reference, VREFP - VREFN = 0.4 V, decoupled off chip or by the host |
| VCM | input | 0.55 V | output common mode and DAC zero |
| CLK | input | 10 MHz | conversion clock, only the rising edge is used, 30 to 70% duty |
| EN | input | logic | power enable, asynchronous |
| CODE[9:0] | output | logic | offset-binary code, 0 to 1023 |
| VALID | output | logic | high for one clock cycle with each new code |
| TRACK | output | logic | high while the input is tracked (the last wake cycle and C9) |

The benches drive VIN through 500 ohm per side, the references through 10 ohm with 100 nF, and CLK and EN
through 50 ohm with 1 ns edges, and load each logic output with 20 fF.

## Operation

A conversion takes ten clock cycles, C0 to C9, and conversions follow each other with no idle cycle. The input
is tracked on pair A through C9 and sampled at the rising edge that ends it, when pair A's top plates open.
In C0 pair A closes around the OTA with both capacitors, so the OTA output is the input, and in each of C1 to
C9 the pair that tracked the previous output doubles it and subtracts D vref. Two comparators at +vref/4 and
-vref/4 give D of -1, 0 or +1 after every cycle, and the correction adder sums the ten decisions:
CODE = 512 + sum over k = 1..9 of D(k) 2^(9-k), less 1 where D10 = -1. A comparator offset of up to vref/4
(100 mV at the stage output) leaves the code unchanged.

```
CLK edge    |      |      |      |  ...  |      |      |      |      |
cycle       |  C9  |  C0  |  C1  |  ...  |  C8  |  C9  |  C0  |  C1  |  C2
TRACK    ___|^^^^^^|_____________________________|^^^^^^|_____________________
                   ^ sample n                           ^ sample n+1
VALID    _________________________________________________________|^^^^^^|___
CODE     ==== code n-1 =============================================X code n ==
```

CODE and VALID change just after the rising edge that ends C0 of the next conversion, so code n appears 11
cycles (1.1 us) after its sampling edge and stays for ten cycles, with VALID high for the first of them. The
nth VALID after EN rises carries the code of the input sampled at the end of the nth TRACK pulse (after a
corrupted sequencer state, one VALID carries no sample, see the logic's README).

### Enable and wake-up

EN reaches the logic through a synchroniser. A power-on reset holds the logic through a fast supply ramp (1 us
in the startup bench), but on a slow ramp it releases the logic before VDD is up, so EN must stay low until
VDD has settled. After EN rises the stage is held for a wake count of ten cycles, in which the bias, the OTA
with its common-mode feedback and the reference ladder settle and pair A tracks the input in the last cycle;
the first conversion follows. The first code comes 2.6 to 3.0 us after EN, and it is already within 2 LSB of
the settled code at every corner (row wakeup). Note that the benches raise EN 0.3 us into a run that starts
from rest, and the power-on reset releases the logic only 0.66 to 1.09 us into it, so the wake count there
starts late; the wake-up from a supply that has stayed up is not measured yet.

When EN falls the logic is reset at once, with no clock edge, and its supply is switched off. VALID falls and
CODE clears within a few gate delays, so a VALID pulse in progress ends early and its code is lost; VALID and
CODE are cleared by the same reset in no defined order. A receiver must therefore keep EN high until it has
sampled CODE (at the latest at the falling edge of VALID). While EN is low, CODE, VALID and TRACK come from an
unpowered supply and must not be read; after EN rises again VALID stays low until the first code of the new
burst.

## Performance

Every figure below comes from the clean-clone run of `.ci/run` on commit bb2f98f (2026-12-24), and each
row gives the worst value at each corner, over the 30 mismatch samples a corner for the model rows. The
corners are typical (tt, 1.20 V, 27 C), slow and cold (ss, 1.08 V, 0 C, wcs passives) and fast and hot (ff,
1.32 V, 85 C, bcs passives).

| Row | Limit | tt_27C_1v20 | ss_0C_1v08 | ff_85C_1v32 | Margin | Source | Status |
|---|---|---|---|---|---|---|---|
| Code error of 16 DC inputs after an endpoint fit | at most 2 LSB | 0.600 | stopped | 0.800 | 1.2 LSB | extracted | met at tt and ff, no ss figure |
| Wake-up, EN to the first code within 2 LSB of its settled value | at most 5 us | 2.731 | 3.031 | 2.631 | 1.97 us | extracted | met |
| Wake-up, stretch | at most 1.5 us | 2.731 | 3.031 | 2.631 | | extracted | missed, stretch row |
| Residue error 45 ns into amplify after a full-scale step | at most 0.6 mV | 1.36 | 0.76 | 1.38 | | extracted | missed |
| OTA phase margin, every state at 0 and +/-0.4 V output | at least 60 deg | 84.9 | 77.8 | 84.0 | 17.8 deg | extracted | met |
| Common-mode loop phase margin | at least 60 deg | 77.3 | 75.2 | 83.3 | 15.2 deg | extracted | met |
| Booster loop phase margin, worst of four | at least 60 deg | 62.8 | 63.4 | 64.8 | 2.8 deg | extracted | met |
| OTA DC gain at +/-0.4 V output | at least 74 dB | 79.6 | 80.0 | 76.1 | 2.1 dB | schematic | met |
| Supply current with EN low, CLK running | at most 1 uA | 0.097 | 0.144 | 0.521 | 0.479 uA | extracted | met |
| Power while converting at 1 MS/s | at most 1.2 mW | 0.690 | | | 0.510 mW | extracted | met |
| Bias start-up to 1% | at most 1 us | 0.189 | 0.300 | 0.146 | 0.70 us | schematic | met |
| 0 V code after a +/-0.45 V input | at most 2 LSB | 4 | 2 | 13 | | extracted | missed at tt and ff |
| Switch well forward bias over the over-range run | at most 0.2 V | 0.366 | 0.337 | 0.426 | | extracted | missed |
| VCMI movement within a cycle | at most 5 mV | 14.9 | 19.1 | 11.6 | | extracted | missed |
| Summing-node common mode against design | at most 30 mV | 13.7 | 11.4 | 14.4 | 15.6 mV | extracted | met |
| VCMI at the first sampling edge against its final value | at most 1 mV | 0.002 | 0.073 | 0.027 | 0.93 mV | extracted | met |
| Decision slot | at least 4 ns | 6.28 | 9.07 | 5.36 | 1.36 ns | schematic | met |
| Smallest non-overlap gap | at least 1 ns | 1.37 | 1.93 | 1.13 | 0.13 ns | schematic | met |
| Model against transistors, 16 DC codes | at most 1 LSB | 1 | stopped | 1 | 0 LSB | model and extracted | met at tt and ff, no ss figure |
| DNL with mismatch | at most 0.95 LSB | 0.351 | 0.421 | 0.351 | 0.53 LSB | model | met |
| SNDR, -1 dBFS sine near Nyquist, 4096-point FFT, with mismatch | at least 56 dB | 57.19 | 57.17 | 56.15 | 0.15 dB | model | met |
| INL with mismatch, stretch | at most 1 LSB | 0.314 | 0.374 | 0.307 | 0.63 LSB | model | met, stretch row |
| Logic bench failures, reset test unknown outputs | 0, 0 | 0, 0 | | | | RTL | met |
| Routing violations, setup and hold slack at the flow's slow and fast corners with a 5% derate | 0, at least 0 ns, at least 0 ns | 0, 3.517, 0.124 | | | 0.124 ns | flow | met |
| OTA phase margin of the drawn core alone | at least 60 deg | 86.0 | 88.6 | 85.2 | 25.2 deg | extracted | met |

Source says what each row ran on. "Extracted" rows simulate the MDAC core (OTA, capacitor array and switches)
from its drawn layout and the rest of the circuit from the schematics; "schematic" rows run on the schematics
alone; "model" rows come from the behavioural model (doc/model.md) with parameters from block simulations at
the same corner, 30 mismatch samples a corner; "RTL" and "flow" rows come from the logic. The model takes each
pair's ratio from cap_ratio and leaves out the static part of the residue error (about 0.27% of the output),
which the transistor stage has. Its DNL and INL are therefore lower, and its SNDR higher, than that stage
gives.

The missed rows are open in `signoff/pending` with their reasons. The OTA's fold sources now carry 1.3 to
1.45 times its tail, so a full-scale step no longer starves a fold node, and the residue settles by 45 ns at
every corner (26.8 mV at ss_0C_1v08 before). What is left of the residue error is static, about +0.3 mV plus
0.27% of the output, and the VCMI step follows the output common mode of each phase (doc/failures.md). The
switch wells of the top-plate, summing and reset switches sit on VCMI, and an over-range cycle lifts one of
those nodes 0.34 to 0.43 V above it, which we take to cost the over-range recovery at ff_85C_1v32. At
ss_0C_1v08 the converter deck stops with "Timestep too small" before its last inputs, so that corner has no
code figure. The wake-up stretch of 1.5 us needs a wake count of 2 or less. The SNDR's small margin at
ff_85C_1v32 is set by the noise of the transfer cycle, which the noise budget drops (doc/design_review.rst)
and which the circuit still has.

## Power and energy

At the typical corner the IP draws 0.690 mW while converting at 1 MS/s (power bench, the logic as kit
gates), so a conversion costs 0.69 nJ. In standby with CLK running it draws 0.097 uA at tt and 0.521 uA at ff,
85 C (0.12 and 0.69 uW). In the calorimeter's cycle of 2 ms on in 200 ms, one converter that digitises 640
samples in a burst is busy for about 0.65 ms including its wake-up, which is 0.45 uJ a burst, and in standby
for the rest, about 0.02 uJ at tt, so it averages about 2.4 uW, under 0.02 uW for each of the 128 channels that
it serves against their budget of 25 uW.

## Offsets and gain

The converter is not trimmed. The transistor converter without mismatch reads an offset of +0.28 LSB at tt and
at ff and a gain error of +0.091% at both from the endpoint fit of its 16 codes (the ss run stopped, see above).
With mismatch the OTA's input offset dominates: over the 30 samples of the model at each corner the code offset
has a standard deviation of 6.5 LSB at tt (6.8 at ss, 9.4 at ff) and spans -9.7 to +15.4 LSB at tt and -13.8
to +21.5 LSB at ff, about 3 times the OTA offset referred to the input, since every cycle adds it. The model's
offset leaves out the switches' share seen in the transistors. The comparators' offsets (trip points from 92
to 127 mV and from -118 to -94 mV at tt) stay inside the redundancy and do not reach the code. An integrator
that needs absolute accuracy must calibrate the offset.

## Area

The drawn MDAC core (OTA, capacitor array and switches) covers 132,303 um2 (doc/layout.md). The logic,
placed and routed by the stock OpenROAD flow (`make flow`), has 211 instances after clock-tree synthesis.
Only the MDAC core is drawn; the other blocks are simulated from their schematics.

## Curves

The curves are drawn by `make plots RUN=folder` from the run folders of the run named above.

![OTA gain against output](ota_gain_swing.png)

Open-loop gain of the OTA in the amplify state with its switch and capacitor loads, against the differential
output, at the three corners (ota bench, schematic).

![Residue settling at the slow corner](residue_settling_ss.png)

Output against the ideal doubled residue after the two full-scale steps of the residue bench at ss_0C_1v08
(extracted core); the residue is specified 45 ns into amplify, and the converter has about 90 ns.

![Wake-up](wakeup.png)

Codes from EN for a held input of +0.2963 V at the three corners (wakeup bench, extracted core).

![DNL and INL](model_dnl_inl.png)

DNL and INL of the worst mismatch sample for DNL (model).

![Spectrum](model_spectrum.png)

Spectrum of a -1 dBFS sine in bin 2047 of 4096 for the worst mismatch sample for SNDR (model, with its noise).

![OTA schematic](ota_schematic.png)

![Comparator schematic](comparator_schematic.png)

![MDAC core layout](mdac_core_layout.png)

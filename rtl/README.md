# Logic

The logic of ascycle is a sequencer and a correction adder in SystemVerilog (`ascycle_logic`, with `sequencer` and `correction` below it). It runs on CLKG, the gated clock from phasegen, and every output is a flop, so the outputs change just after the rising edge that starts the cycle they describe. Phasegen latches SELA, XFER, INA and FIRST at the end of the decision slot, about 5 ns later.

## Sequence

After reset the sequencer holds the stage for WAKE cycles (W0 to W9 with the default of 10) and then runs conversions of ten cycles back to back.

| Cycle | SELA | XFER | INA | FIRST | TRACK |
|---|---|---|---|---|---|
| W0 to W(WAKE-2), and in reset | 0 | 1 | 0 | 0 | 0 |
| W(WAKE-1) | 0 | 1 | 1 | 0 | 1 |
| C0 | 1 | 1 | 0 | 1 | 0 |
| C1, C3, C5, C7 | 0 | 0 | 0 | 0 | 0 |
| C2, C4, C6, C8 | 1 | 0 | 0 | 0 | 0 |
| C9 | 0 | 0 | 1 | 0 | 1 |

The state is a wake flag and a count. A count that no cycle uses (10 to 15, or WAKE and above while waking) goes back to W0 at the next edge, so a corrupted state costs one wake-up and never locks the sequencer. The sample under conversion is lost, and its VALID still comes, with a code of the wake cycles' decisions. WAKE must be at least 2, because W0 is also the reset state.

## Reset

EN low or PORB low resets every flop at once. The release goes through two flops on CLKG, so W0 starts at the second CLKG edge after both are high. Because CLKG stops while EN is low, the logic draws only leakage in standby.

## Correction

DP and DN are shifted into two nine-bit registers at every edge. At the edge that ends C0 they hold D1 to D9 of the previous conversion, and DP/DN still carry its D10, which phasegen latched in C0. That edge loads

CODE = 512 + sum over k = 1..9 of D(k) 2^(9-k), less 1 where D10 = -1,

computed as plus + ~minus + ~DN with plus and minus the two registers, and raises VALID for C1. The first conversion after reset has no predecessor, so its C1 has no VALID. The nth VALID after reset carries the input that the nth TRACK pulse sampled (after a corrupted sequencer state, one VALID carries no sample, see Sequence). For example, an input of +0.17 V gives D = +1, 0, -1, +1, 0, -1, 0, +1, 0, -1 and CODE = 512 + 256 - 64 + 32 - 8 + 2 - 1 = 729.

model/correction.py is the reference of these equations.

## Views

| View | File | Built by |
|---|---|---|
| co-simulation | spice/logic_cosim.spice with build/ascycle_cosim.so | `make build/ascycle_cosim.so` (ngspice vlnggen) |
| kit gates | build/logic_gates.spice | `make build/logic_gates.spice` (rtl/synth.tcl, rtl/gates_spice.py) |

Both define `.subckt logic VDD VSS CLKG EN PORB DP DN SELA XFER INA FIRST TRACK VALID CODE9 ... CODE0`. The co-simulation view samples its inputs at 0.4 and 0.6 of {vdd} and drives every output through a kit sg13g2_buf_1. The gate view is synthesised on the typical Liberty without delay, scan or filler cells. Neither file defines the kit cells. signoff supplies them to a bench, and a plain ngspice run includes the kit's sg13g2_stdcell.spice.

## Bench

`make logic-bench` (benches/logic.sh) prints:

| Figure | Meaning |
|---|---|
| checks | output checks made in the Verilator runs |
| failures | failed checks in the Verilator runs, 20 seeds from random initial states |
| unknown_outputs | output bits that were X or Z in the Icarus reset test after reset was asserted |

The Verilator testbench (tests/logic/logic_tb.sv) feeds decision streams from tests/logic/vectors.py (model inputs off the binary grid, inputs with comparator offsets within the redundancy, and arbitrary streams) and checks the mode outputs, CODE and VALID in the middle and at the end of every cycle. It also checks that VALIDs follow TRACK pulses one for one, that a random start with no power-on reset reaches a clean conversion, and that EN dropped in the middle of a conversion resets every output.

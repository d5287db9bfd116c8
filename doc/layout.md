# MDAC core layout

The MDAC core (spice/mdac_core.spice: the OTA, the capacitor array and its switches) is drawn by one Magic
script, `layout/mdac_core.tcl`, from the kit's device generators. `make layout` writes
build/layout/mdac_core.gds, and `signoff run signoff/mdac_core.toml` checks it with the kit's DRC deck,
LVS against the schematic, and the core's own phase-margin row.

![MDAC core layout](mdac_core_layout.png)

The picture is generated, not drawn: `make layout-png` renders the GDS with `layout/plot_layout.py`
(KLayout, the kit's layer colours, wells to TopMetal2) into doc/mdac_core_layout.png, which is committed
with its generator.

## Floorplan

The capacitor array sits on the left: 12 x 4 cap_cmim units of 125 fF in a ring of grounded dummies. The Cs
units are 9.09 um square and the rest 9.07 um, because the wiring adds about 0.5% more to Cf than to Cs as
the summing node sees them (doc/failures.md). Each
column carries one top plate, and its bottom plates run Cs, Cf, Cf, Cs upwards, so Cs and Cf of a side share
a centroid. Pair A leaves the array downwards to its switch row below, and pair B with the dummy load
upwards to its row above. A bus of Metal4 lines on the right joins the two halves, and the OTA stands to the
right of it, its devices in rows of mirrored halves with a Metal3 channel above each row.

Every switch unit ties its n-well to a rail along its top edge. Each switch row ends with its top-plate,
summing and reset switches, whose rail is VCMI, tied to the A terminal of the top-plate and reset switches.
The rail of the rest of the row is VDD, and it crosses over the VCMI part on Metal5 to a VDD line of the side
bus, which joins the OTA's VDD spine. No well sits on a summing node or on a line that swings.

The lines that must stay quiet are kept apart from the lines that swing. Each top-plate bus runs between two
grounded shields, and the two top plates of a pair run equally far. In the OTA the inputs lie between supply
spines, and in the input pair's channel they lie either side of the tail, with a free track after them. The
two CMFB sense capacitors stand side by side in the middle of their row, so that CTRL runs alike past both
outputs: with them at the ends of the row CTRL took 17.5 fF from OUTP and 2.2 fF from OUTN, which moved the
output common mode by about 18 mV between +0.4 V and -0.4 V of output (19.4 and 10.2 fF now).

## Extracted netlist

Magic writes every gate finger as a transistor of its own (2,123 against 147 devices), which made the loop
bench take minutes. `make extracted` therefore runs `signoff extract` and merges the fingers with
`layout/merge_fingers.py`: fingers that share gate, bulk, length and diffusion nets become one device with the
summed width, the finger count as ng, and the summed junction areas and perimeters. Every capacitor is kept.
Both configurations simulate that netlist (`extracted` in their mdac_core cell), and signoff checks that it
matches the schematic and holds Magic's capacitance.

| Figure | Value |
|---|---|
| Area | 132,303 um2 |
| Extracted wiring | 4,730 fF |
| Transistors, Magic's netlist | 1,129 |
| Transistors, merged | 147 |

Area and wiring are from `signoff run signoff/mdac_core.toml` in the clean-clone run of `.ci/run` on commit
7f0348b, and the device counts from `make extracted` in that run. In the same run the core_loop bench read
86.02 deg (tt_27C_1v20), 88.59 (ss_0C_1v08) and 85.17 (ff_85C_1v32). The clean-clone run of commit d27f959,
with the former OTA and the switch wells on terminal A, read 121,540 um2, 4,244 fF, 923 transistors, and
81.96, 84.56 and 80.89 deg.

On the core_loop bench at tt_27C_1v20, with the first OTA (`signoff sim signoff/mdac_core.toml core_loop --corner tt_27C_1v20`,
before the output wells were added to the bench) the merged netlist gave 83.91 deg at 38.98 MHz in 1.4 s of
ngspice CPU, and Magic's own netlist (`-D merged=`) gave 83.69 deg at 36.42 MHz in 8.2 s. The crossing differs
because the kit scales the outer gate fringe capacitance by 1/ng (`cfrw = 2e-16/ng` in
sg13g2_moslv_parm.lib), so a multi-finger device carries less of it than its fingers one by one. The merged
netlist follows the kit's convention for a multi-finger device, as the schematic does.

## Wells

Magic extracts no well capacitance on this kit (its extraction rules list the wells as still to do). Every
switch well sits on VDD or VCMI, so its capacitance to the substrate loads only the supply or the VCMI
buffer, and the benches carry no well diodes. The OTA's own wells are on VDD.

## Planted fault

`tests/faults/cap_top_open.patch` stops the top-plate strap of the first ATP column one unit short, so one Cs
unit of pair A keeps its top plate open. LVS catches it in the faults check of
`signoff run signoff/mdac_core.toml`.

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

Every switch instance has its own n-well, tied to its terminal A. No well sits on a summing node: the
summing-node switches have A on the top plate.

The lines that must stay quiet are kept apart from the lines that swing. Each top-plate bus runs between two
grounded shields, and the two top plates of a pair run equally far. In the OTA the inputs lie between supply
spines, and in the input pair's channel they lie either side of the tail, with a free track after them.

## Extracted netlist

Magic writes every gate finger as a transistor of its own (923 against 147 devices), which made the loop bench
take minutes. `make extracted` therefore runs `signoff extract` and merges the fingers with
`layout/merge_fingers.py`: fingers that share gate, bulk, length and diffusion nets become one device with the
summed width, the finger count as ng, and the summed junction areas and perimeters. Every capacitor is kept.
Both configurations simulate that netlist (`extracted` in their mdac_core cell), and signoff checks that it
matches the schematic and holds Magic's capacitance.

| Figure | Value |
|---|---|
| Area | 121,540 um2 |
| Extracted wiring | 4,244 fF |
| Transistors, Magic's netlist | 923 |
| Transistors, merged | 147 |

Area and wiring are from `signoff run signoff/mdac_core.toml` in the clean-clone run of `.ci/run` on commit
d27f959, with the PMOS booster capacitors at 15 x 15 um (117,314 um2 and 4,135 fF with 8 x 8 um, on commit
f78285b), and the device counts from `make extracted` in that run. In the same run the core_loop bench read
81.96 deg (tt_27C_1v20), 84.56 (ss_0C_1v08) and 80.89 (ff_85C_1v32).

On the core_loop bench at tt_27C_1v20, with the first OTA (`signoff sim signoff/mdac_core.toml core_loop --corner tt_27C_1v20`,
before the output wells were added to the bench) the merged netlist gave 83.91 deg at 38.98 MHz in 1.4 s of
ngspice CPU, and Magic's own netlist (`-D merged=`) gave 83.69 deg at 36.42 MHz in 8.2 s. The crossing differs
because the kit scales the outer gate fringe capacitance by 1/ng (`cfrw = 2e-16/ng` in
sg13g2_moslv_parm.lib), so a multi-finger device carries less of it than its fingers one by one. The merged
netlist follows the kit's convention for a multi-finger device, as the schematic does.

## Wells

Magic extracts no well capacitance on this kit (its extraction rules list the wells as still to do), so the
benches that need it add the drawn wells as the kit's diode for an n-well over nBuLay (`ddnwpsub`), which
Magic draws under every tied well. The wells are measured from the GDS by net.

| Net | Wells | Area | Perimeter | Capacitance at 0.35 / 0.55 / 0.75 V |
|---|---|---|---|---|
| OUTP, OUTN (each) | four of 12.8 x 3.195 um, one of 6.4 x 3.195 um | 184.0 um2 | 147.2 um | 95.0 / 89.5 / 85.1 fF |
| ATP, ATN, BTP, BTN, ASP, BSP (each) | one of 12.8 x 3.195 um | 40.9 um2 | 32.0 um | 20.3 / 19.1 / 18.2 fF |
| VREFP, VREFN (each) | four of 12.8 x 3.195 um | 163.6 um2 | 128.0 um | |
| VCMI | eight of 6.4 x 3.195 um | 163.6 um2 | 153.5 um | |
| VCM | two of 6.4 x 3.195 um | 40.9 um2 | 38.4 um | |
| VINP, VINN (each) | two of 6.4 x 3.195 um | 40.9 um2 | 38.4 um | |

The core_loop bench carries the output wells as four lines:

    xwellp1 outp 0 ddnwpsub w=12.8u l=3.195u mf=4
    xwellp2 outp 0 ddnwpsub w=6.4u l=3.195u
    xwelln1 outn 0 ddnwpsub w=12.8u l=3.195u mf=4
    xwelln2 outn 0 ddnwpsub w=6.4u l=3.195u

The top-plate wells sit on the summing node of the pair in feedback, through its closed switch.

## Planted fault

`tests/faults/cap_top_open.patch` stops the top-plate strap of the first ATP column one unit short, so one Cs
unit of pair A keeps its top plate open. LVS catches it in the faults check of
`signoff run signoff/mdac_core.toml`.

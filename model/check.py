"""The model at one corner of the specification on the schematics: block runs, then DNL, INL and SNDR.

Run outside signoff (the planted circuit fault uses it), so it writes its own corner header and netlist.
Exits 1 when a figure misses the specification's limit.
"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure.records import RecordError

from .blocks import ROOT, SimulationError, block_figures, stage_from
from .mc_bench import linearity, sndr

MODELS = "ihp-sg13g2/libs.tech/ngspice"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELLS = ["switches", "mdac", "ota", "comparator", "ladder", "bias"]

# the specification's limits on the model's figures
LIMITS = {"dnl_lsb": ("max", 0.95), "sndr_db": ("min", 56.0)}


def corner(name):
    limits = tomllib.loads((ROOT / "signoff" / "ascycle.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"no corner {name} in signoff/ascycle.limits.toml")


def write_header(folder, entry, pdk, seed=None):
    """The kit's corner libraries, temperature and parameters, as signoff writes them for a run; with a
    seed, the libraries that draw mismatch."""
    models = Path(pdk, MODELS, "models")
    process, res, cap = entry["process"], entry.get("res", "typ"), entry.get("cap", "typ")
    draw = "" if seed is None else "_mismatch"
    lines = [f"* {entry['name']}",
             f".lib {models}/cornerMOSlv.lib mos_{process}{draw}",
             f".lib {models}/cornerRES.lib res_{res}{draw}",
             f".lib {models}/cornerCAP.lib cap_{cap}{draw}",
             f".option seed={seed or 1}",
             f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {name}={value}" for name, value in entry.get("params", {}).items()]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    init = ["set num_threads=1"] + [f"osdi {path}" for path in sorted(Path(pdk, MODELS, "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def write_netlist(folder, pdk):
    """The leaf schematics as subcircuits (make fixtures), the MDAC core above them and the kit's cells."""
    parts = [(ROOT / "build" / "fixture" / f"{cell}.spice").read_text() for cell in CELLS]
    parts.append((ROOT / "spice" / "mdac_core.spice").read_text())
    parts.append(Path(pdk, STDCELLS).read_text())
    (folder / "cells.spice").write_text("\n".join(parts))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("corner", nargs="?", default="tt_27C_1v20")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "model_check")
    args = parser.parse_args(argv)

    entry = corner(args.corner)
    pdk = os.environ["PDK_ROOT"]
    args.dir.mkdir(parents=True, exist_ok=True)
    write_header(args.dir, entry, pdk)
    write_netlist(args.dir, pdk)
    os.environ["SPICE_USERINIT_DIR"] = str(args.dir.resolve())
    try:
        blocks = block_figures(args.dir / "header.spice", args.dir / "cells.spice", args.dir)
        stage = stage_from(blocks, entry["temp"], entry["params"]["vref"])
        figures = linearity(stage)
        figures["sndr_db"] = sndr(stage, np.random.default_rng(1))
    except (SimulationError, RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in {**blocks, **figures}.items():
        print(f"{name} = {value:.6g}")
    missed = [name for name, (kind, limit) in LIMITS.items()
              if (figures[name] > limit if kind == "max" else figures[name] < limit)]
    for name in missed:
        print(f"model check: {name} = {figures[name]:.4g} misses {LIMITS[name][0]} {LIMITS[name][1]}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

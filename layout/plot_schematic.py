"""Render an xschem schematic to a PNG on white, through xschem's SVG export (make schematic-png)."""

import argparse
import os
import re
import subprocess
import tempfile
from pathlib import Path

# Margin around the drawn objects, in schematic units, so that labels at the edge stay whole
MARGIN = 120


def drawing_aspect(sch):
    """Height over width of the area that the schematic's wires, instances and texts cover."""
    xs, ys = [], []
    for line in Path(sch).read_text().splitlines():
        if line.startswith("N "):
            fields = line.split()
            xs += [float(fields[1]), float(fields[3])]
            ys += [float(fields[2]), float(fields[4])]
        else:
            match = re.match(r"[CT] \{[^}]*\} (-?[\d.e+-]+) (-?[\d.e+-]+) ", line)
            if match:
                xs.append(float(match.group(1)))
                ys.append(float(match.group(2)))
    return (max(ys) - min(ys) + 2 * MARGIN) / (max(xs) - min(xs) + 2 * MARGIN)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sch", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=2000)
    args = parser.parse_args(argv)

    height = round(args.width * drawing_aspect(args.sch))
    rcfile = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/xschem/xschemrc")
    Path.home().joinpath(".xschem").mkdir(exist_ok=True)
    args.png.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as tmp:
        svg = Path(tmp) / "schematic.svg"
        command = f"xschem zoom_full; xschem print svg {svg} {args.width} {height}; exit"
        subprocess.run(["xschem", "--rcfile", rcfile, "-q", "-x", "--tcl", "set dark_colorscheme 0",
                        "--command", command, str(args.sch.resolve())], check=True, cwd=tmp,
                       stdout=subprocess.DEVNULL)
        subprocess.run(["rsvg-convert", "-b", "white", "-w", str(args.width), "-o", str(args.png), str(svg)],
                       check=True)
    print(f"wrote {args.png} ({args.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()

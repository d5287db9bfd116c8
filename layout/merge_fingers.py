"""Merge the fingers of Magic's flat extraction into one multi-finger device each."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def joined(lines):
    """Netlist lines with continuations folded in."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def parse_mos(line):
    """(name, [d, g, s, b], model, {key: text}) of a transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0].upper() != "X" or "=" in words[5] or not MOS.match(words[5]):
        return None
    values = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        values[key.lower()] = value
    return words[0], words[1:5], words[5], values


def merge(lines):
    """The netlist with parallel fingers merged, and the number of transistors before and after.

    Fingers that share gate, bulk, length and the pair of diffusion nets become one device with the summed
    width, the finger count as ng, and the summed junction areas and perimeters, turned to the first finger's
    orientation. Every other line is kept as it is.
    """
    groups, order, out = {}, [], []
    before = 0
    for line in joined(lines):
        parsed = parse_mos(line)
        if parsed is None:
            out.append(("line", line))
            continue
        before += 1
        name, (drain, gate, source, bulk), model, values = parsed
        if number(values.get("m", "1")) != 1:
            raise ValueError(f"{name} has m={values['m']}, which this merge does not handle")
        # The kit scales the outer gate fringe (cfrw) by 1/ng, so a merged device carries less of it than
        # its fingers do one by one. That is the kit's own convention for a multi-finger device.
        rest = tuple(sorted((key, value) for key, value in values.items() if key not in (*SUMMED, "ng", "m", "l")))
        key = (model.lower(), number(values["l"]), gate, bulk, tuple(sorted((drain, source))), rest)
        if key not in groups:
            groups[key] = {"name": name, "nodes": [drain, gate, source, bulk], "model": model,
                           "l": values["l"], "rest": rest, "ng": 0, **{field: 0.0 for field in SUMMED}}
            order.append(key)
            out.append(("mos", key))
        group = groups[key]
        flipped = drain != group["nodes"][0]
        group["w"] += number(values["w"])
        group["ng"] += int(number(values.get("ng", "1")))
        for field in ("ad", "as", "pd", "ps"):
            if field in values:
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[field] if flipped else field
                group[target] += number(values[field])

    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        group = groups[item]
        extra = " ".join(f"{key}={value}" for key, value in group["rest"])
        text.append(f"{group['name']} {' '.join(group['nodes'])} {group['model']} w={group['w'] * 1e6:.6g}u l={group['l']} "
                    f"ng={group['ng']} ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
                    f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u {extra}".rstrip())
    return text, before, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("source", type=Path, help="Magic's flat extraction (signoff extract)")
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    text, before, after = merge(args.source.read_text().split("\n"))
    text[0] = re.sub(r"extracted by Magic", "extracted by Magic, fingers merged", text[0]) if text and text[0].startswith("*") else text[0]
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text("\n".join(text).rstrip("\n") + "\n")
    print(f"{args.target}: {before} transistors merged into {after}", file=sys.stderr)


if __name__ == "__main__":
    main()

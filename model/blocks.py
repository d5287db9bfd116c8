"""Block simulations that give the model its parameters, each an ngspice deck of benches/ run in one folder."""

import re
import subprocess
from pathlib import Path

from .stage import Stage, sampling_noise

ROOT = Path(__file__).resolve().parents[1]

# deck and the figures that the model reads from it
DECKS = {
    "cap_ratio": ["ratio_atp", "ratio_atn", "ratio_btp", "ratio_btn", "cf_atp_ff", "cf_atn_ff"],
    "comparator_trip": ["trip_hi_mv", "trip_lo_mv"],
    "ota_offset": ["offset_mv"],
    "ota_model": ["a0_db", "a0_fs_db", "loop_amplify_db", "loop_transfer_db", "ugf_amplify_mhz",
                  "slew_v_per_ns"],
    "noise": ["noise_transfer_uv", "noise_amplify_uv", "comparator_noise_uv"],
}

# About the clock period less the decision slot and its gaps (the slot reads 5.4 to 9.1 ns over the corners).
# With a closed-loop time constant near 4 ns the codes do not depend on the exact value.
AMPLIFY_TIME = 90e-9

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such vector|failed!", re.I)


class SimulationError(RuntimeError):
    pass


def subcircuits(path):
    """Names of the subcircuits that a netlist file defines, in lower case."""
    text = Path(path).read_text(errors="replace")
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def resolve(path, listed, seen=None):
    """A deck's text with the project's includes inlined, except files that define a listed cell,
    which the netlist already carries; $ROOT becomes the project's root."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+[\"']?([^\"'\s]+)", line, re.I)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = (path.parent / match.group(1)).resolve()
        if ROOT not in target.parents:
            lines.append(f".include {target}")
        elif subcircuits(target) & listed:
            lines.append(f"* {match.group(1)} comes from the netlist")
        elif target not in seen:
            seen.add(target)
            lines.append(resolve(target, listed, seen))
    return "\n".join(lines)


def subcircuit_bodies(path):
    """Each subcircuit's text in a netlist file, by lower-case name."""
    text = Path(path).read_text(errors="replace")
    return {match.group(1).lower(): match.group(2).lower()
            for match in re.finditer(r"^\s*\.subckt\s+(\S+)(.*?)^\s*\.ends", text, re.M | re.I | re.S)}


def extracted_probes(text, bodies):
    """Probes of a deck into an inner instance of an extracted cell, named as Magic names them there.

    In the schematic x1.x2.net is the net of instance x2 inside the cell of x1; the extraction is flat and
    calls that net x2_net, so the probe becomes x1.x2_net wherever the netlist's cell has such a net.
    """
    cells = {}
    joined = re.sub(r"\n\+", " ", text)
    for match in re.finditer(r"^\s*(x\S+)\s.*\s([^\s=]+)\s*$", joined, re.M | re.I):
        cells[match.group(1).lower()] = match.group(2).lower()

    def rename(match):
        instance, inner, net = (part.lower() for part in match.groups())
        body = bodies.get(cells.get(instance, ""), "")
        flat = f"{inner}_{net}"
        return f"{match.group(1)}.{flat}" if re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", body) else match.group(0)

    return re.sub(r"\b(x\w+)\.(x\w+)\.(\w+)\b", rename, text, flags=re.I)


def run_deck(deck, header, netlist, folder, name=None):
    """Run deck with the corner's header and the cells' netlist in folder; its figures by name."""
    deck = Path(deck)
    name = name or deck.stem
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = extracted_probes(resolve(deck, subcircuits(netlist)), subcircuit_bodies(netlist))
    title, _, rest = body.partition("\n")
    text = f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{rest}\n"
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"{log}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if status:
        raise SimulationError(f"{log}: ngspice exited with {status}")
    return figures


# Decks that a mismatch sample runs on the corner's models without mismatch. Mismatch moves the OTA's gain,
# speed and noise by far less than the codes can see, while the servos that hold these benches' operating
# points found a railed OTA in some samples at ss_0C_1v08 (doc/failures.md).
NOMINAL = {"ota_model", "noise"}


def nominal(header, folder):
    """A copy of a corner header with the kit's libraries that draw no mismatch."""
    text = Path(header).read_text()
    path = Path(folder) / "header_nominal.spice"
    path.write_text(re.sub(r"^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", text, flags=re.M))
    return path


def block_figures(header, netlist, folder):
    """Every figure that the model needs, from one run of each block deck."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    without_mismatch = nominal(header, folder)
    figures = {}
    for deck, names in DECKS.items():
        deck_header = without_mismatch if deck in NOMINAL else header
        found = run_deck(ROOT / "benches" / f"{deck}.sp", deck_header, netlist, folder)
        missing = [name for name in names if name not in found]
        if missing:
            raise SimulationError(f"{deck}: no {', '.join(missing)} in its log")
        figures.update({name: found[name] for name in names})
    return figures


def stage_from(figures, temperature, vref):
    """The model's stage from the block figures of one corner."""
    ratio = {pair: (figures[f"ratio_{pair}tp"] + figures[f"ratio_{pair}tn"]) / 2 for pair in "ab"}
    cf = (figures["cf_atp_ff"] + figures["cf_atn_ff"]) / 2 * 1e-15
    gain = 10 ** (figures["a0_db"] / 20)
    return Stage(
        vref=vref,
        ratio_a=ratio["a"],
        ratio_b=ratio["b"],
        gain=gain,
        gain_full_scale=10 ** (figures["a0_fs_db"] / 20),
        feedback_amplify=10 ** (figures["loop_amplify_db"] / 20) / gain,
        feedback_transfer=10 ** (figures["loop_transfer_db"] / 20) / gain,
        time_constant=1 / (2 * 3.141592653589793 * figures["ugf_amplify_mhz"] * 1e6),
        slew_rate=figures["slew_v_per_ns"] * 1e9,
        amplify_time=AMPLIFY_TIME,
        threshold_high=figures["trip_hi_mv"] * 1e-3,
        threshold_low=figures["trip_lo_mv"] * 1e-3,
        ota_offset=figures["offset_mv"] * 1e-3,
        noise_sampling=sampling_noise(cf * (1 + ratio["a"]), temperature),
        noise_transfer=figures["noise_transfer_uv"] * 1e-6,
        noise_amplify=figures["noise_amplify_uv"] * 1e-6,
        noise_comparator=figures["comparator_noise_uv"] * 1e-6,
    )

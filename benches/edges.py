"""Write the step windows of the clocked decks: benches/edges.spice and benches/phasegen_edges.spice.

Run as python3 benches/edges.py. ngspice evaluates the PSP models at the last Newton iterate, also when it
retries a failed time step, so a Newton iteration that wanders off across a logic edge is never recovered
and the run stops with "timestep too small" (doc/failures.md). The windows put a breakpoint every 0.25 ns
wherever the circuit switches: after each rising and each falling clock edge, across the enable edge and
the switched supply's power-up, and across the power-on reset of the bias block. ngspice restarts the step
at a tenth of the gap after each breakpoint, so Newton never starts a step of more than 0.25 ns there.
"""

import pathlib

STEP = 0.25  # ns between breakpoints
PERIOD = 100.0  # ns, the 10 MHz clock of the benches
RISING = 20.0  # ns after the rising edge: phasegen's chain ends by 16 ns at ss_0C_1v08
FALLING = 10.0  # ns after the falling edge: the chain recharges by 8 ns at ss_0C_1v08

# whole-circuit decks (stimulus.spice): clock edges at k x 100 ns, falling at duty x 100 ns, EN at 270 ns,
# the switched supply, ENL and the first gated clock by 300 ns, PORB rising at 0.66, 0.80 and 1.09 us
# (ff, tt, ss)
WHOLE = dict(start=0.0, falling="duty*100n", wake=[(268.0, 320.0), (600.0, 1150.0)])
# phasegen deck: clock edges at 99.5 ns + k x 100 ns, falling 50 ns later, EN rising at 250 ns and
# falling at 1245 ns
PHASEGEN = dict(start=99.5, falling="50n", wake=[(248.0, 300.0), (1243.0, 1260.0)])


def corners(start, stop, offset=""):
    """Alternating 0 and 1 every STEP from start to stop (ns), after an optional parameter offset."""
    points = []
    count = round((stop - start) / STEP)
    for k in range(count + 1):
        t = start + k * STEP
        time = f"{{{offset}+{t:g}n}}" if offset else f"{t:g}n"
        points.append(f"{time} {k % 2}")
    return points


def pwl(name, points, repeat=None):
    lines = [f"v{name} {name} 0 pwl("]
    for i in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[i:i + 8]))
    lines.append("+ )" + (f" r={repeat:g}n" if repeat is not None else ""))
    lines.append(f"r{name} {name} 0 1k")
    return lines


def windows(start, falling, wake):
    """The two sources: one clock period repeated from the first rising edge, and the wake-up windows."""
    clock = [] if start == 0 else ["0 0"]
    clock += corners(start, start + RISING)
    clock += corners(0.0, FALLING, offset=f"{start:g}n+{falling}" if start else falling)
    clock += [f"{start + PERIOD:g}n 0"]
    wake_points = ["0 0"]
    for begin, end in wake:
        wake_points += corners(begin, end)
    return [*pwl("edges", clock, repeat=start), "", *pwl("wake", wake_points)]


def main():
    here = pathlib.Path(__file__).parent
    header = [
        "* written by benches/edges.py (do not edit; run it instead). These sources drive only their own",
        "* resistors, and each corner of their waveforms is a breakpoint.",
        *(f"* {line}" for line in __doc__.strip().splitlines()[2:]),
        "",
    ]
    (here / "edges.spice").write_text("\n".join(["* Step windows of the whole-circuit decks,", *header,
                                                 *windows(**WHOLE), ""]))
    (here / "phasegen_edges.spice").write_text("\n".join(["* Step windows of the phasegen deck,", *header,
                                                          *windows(**PHASEGEN), ""]))


if __name__ == "__main__":
    main()

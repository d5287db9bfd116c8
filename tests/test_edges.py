"""The committed step windows are what benches/edges.py writes, and they cover the edges they are meant for."""

import importlib.util
import re
import shutil
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load_generator(where):
    spec = importlib.util.spec_from_file_location("edges", where / "edges.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_files_are_current(tmp_path):
    shutil.copy(BENCHES / "edges.py", tmp_path / "edges.py")
    load_generator(tmp_path).main()
    for name in ("edges.spice", "phasegen_edges.spice"):
        assert (tmp_path / name).read_text() == (BENCHES / name).read_text(), name


def times_ns(text, source, duty=0.5):
    """Corner times of one PWL source, with duty substituted and the suffix n read as ns."""
    body = re.search(rf"^v{source} .*?\n\+ \)", text, re.S | re.M).group(0)
    values = re.findall(r"(\{[^}]*\}|[0-9.]+n?) [01]\b", body.replace("\n+", " "))
    out = []
    for v in values:
        expr = v.strip("{}").replace("duty", str(duty)).replace("n", "e-9")
        out.append(round(eval(expr) * 1e9, 6))  # noqa: S307 - our own generated numbers
    return out


def test_whole_circuit_windows_cover_both_clock_edges():
    text = (BENCHES / "edges.spice").read_text()
    for duty in (0.3, 0.5, 0.7):
        t = times_ns(text, "edges", duty)
        assert t == sorted(t), duty
        gaps = [b - a for a, b in zip(t, t[1:])]
        assert max(g for a, g in zip(t, gaps) if a < 20) <= 0.25
        assert max(g for a, g in zip(t, gaps) if duty * 100 <= a < duty * 100 + 10) <= 0.25
        assert t[0] == 0 and t[-1] == 100
    wake = times_ns(text, "wake")
    assert wake[1] <= 268 and max(b - a for a, b in zip(wake, wake[1:]) if 268 <= a < 320) <= 0.25
    assert max(b - a for a, b in zip(wake, wake[1:]) if 600 <= a < 1150) <= 0.25

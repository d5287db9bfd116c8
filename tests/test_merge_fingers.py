import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

FINGERS = """* cell, extracted by Magic
.subckt cell D G S B
X0 D G S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 S G D B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 D G S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 S G D B sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 D G S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X5 D S cap_cmim l=9.07u w=9.07u
Cw0 D S 1.5e-15
.ends cell"""


def devices(text):
    return [merge_fingers.parse_mos(line) for line in text if merge_fingers.parse_mos(line)]


def test_fingers_become_one_device_with_summed_geometry():
    text, before, after = merge_fingers.merge(FINGERS.split("\n"))
    assert (before, after) == (5, 2)
    name, nodes, model, values = devices(text)[0]
    assert nodes == ["D", "G", "S", "B"]
    assert merge_fingers.number(values["w"]) == pytest.approx(8e-6)
    assert values["ng"] == "4"
    # drain D: X0 and X2 as drain, X1 and X3 as source
    assert merge_fingers.number(values["ad"]) == pytest.approx(1.82e-12)
    assert merge_fingers.number(values["as"]) == pytest.approx(1.82e-12)
    assert merge_fingers.number(values["pd"]) == pytest.approx(11.82e-6)
    assert merge_fingers.number(values["ps"]) == pytest.approx(11.82e-6)


def test_other_lengths_and_elements_are_kept():
    text, _, _ = merge_fingers.merge(FINGERS.split("\n"))
    assert "X5 D S cap_cmim l=9.07u w=9.07u" in text
    assert "Cw0 D S 1.5e-15" in text
    assert text[-1] == ".ends cell"
    lengths = sorted(merge_fingers.number(values["l"]) for *_, values in devices(text))
    assert lengths == pytest.approx([0.13e-6, 1e-6])


def test_multiplier_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 D G S B sg13_lv_nmos w=2u l=0.13u m=2"])

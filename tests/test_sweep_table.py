import pytest

from measure import sweep_table

PRINTED = """startup ss_85C_1v08: startup_us=0.17, iota_ua=12.2
row bias_startup, met on the schematic: 0.17 us (at most 1) at ss_85C_1v08
ota ff_0C_1v32: ngspice: Error: something failed
Not a sign-off. Schematic of bias, ota; runs in build/signoff/crossings.sim.startup/spec
"""


def test_runs_and_rows_are_kept_in_order_failures_too():
    runs, rows = sweep_table.parse(PRINTED.splitlines())
    assert runs == [("startup", "ss_85C_1v08", "startup_us=0.17, iota_ua=12.2"),
                    ("ota", "ff_0C_1v32", "ngspice: Error: something failed")]
    assert rows == ["row bias_startup, met on the schematic: 0.17 us (at most 1) at ss_85C_1v08"]


def test_section_is_replaced_between_its_markers():
    text = "# Benches\n\n<!-- crossings begin -->\nold\n<!-- crossings end -->\n\nmore\n"
    runs, rows = sweep_table.parse(PRINTED.splitlines())
    new = sweep_table.replace_section(text, "crossings", sweep_table.section("crossings", "make crossings", runs, rows))
    assert "old" not in new and "startup_us=0.17" in new and new.endswith("more\n")


def test_empty_output_or_missing_section_fails():
    with pytest.raises(ValueError):
        sweep_table.parse(["Not a sign-off."])
    with pytest.raises(ValueError):
        sweep_table.replace_section("no markers", "crossings", "x")


def test_a_swept_parameter_stays_with_its_corner():
    runs, _ = sweep_table.parse(["converter ss_0C_1v08 duty=0.3: code_error_lsb=0.6, codes_read=16"])
    assert runs == [("converter", "ss_0C_1v08 duty=0.3", "code_error_lsb=0.6, codes_read=16")]
